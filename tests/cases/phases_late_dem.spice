* Test input: benches/phases.spice with dem one tick late.
* ==============================================================================
* phases.spice  phase drivers as analog sources with 10 ns edges
* ==============================================================================
* Takes the place of drivers.spice in the runs of doc/runs/edges.txt, which
* give the channel the bench cell's 10 ns edges (architecture, section 6).
* ngspice's bridges stop at 10 ns edges (see drivers.spice), so here each
* phase is a pulse source that follows the sequencer's table (architecture,
* section 3) at the times at which the bridged phases leave. The sequencer
* still runs beside it, but the channel does not see it.
*
* Timing: the reset opens at 200 us (supplies.spice), c = 0 falls on the
* clock edge at 207.03125 us, the sequencer's outputs leave 2 us later and
* the idle gates add 1 ns, so count c starts at t0 + c T with
* t0 = 209.03225 us and T = 7.8125 us. Each high time is its tick count
* times T less one 10 ns edge. make test reads every source at the middle
* of each tick of two periods and in reset and holds it to the sequencer's
* RTL (tests/rtl/gf_seq_dump_tb.sv).
.subckt gf_drivers vddd vss d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk
+ ph_p ph_n dum pol rest dem blk
Vph_p    s_ph_p 0 pulse(0 {vddd} 224.65725u 10n 10n 484.365u 1m)      $ c = 2 to 63
Vph_n    s_ph_n 0 pulse(0 {vddd} 724.65725u 10n 10n 484.365u 1m)      $ c = 66 to 127
Vdum     s_dum  0 pulse({vddd} 0 224.65725u 10n 10n 484.365u 500u)    $ idle, c mod 64 = 0 and 1
Vpol     s_pol  0 pulse(0 {vddd} 216.84475u 10n 10n 499.99u 1m)       $ c = 1 to 64
Vrest    s_rest 0 pwl(0 {vddd} 209.03225u {vddd} 209.04225u 0)        $ idle
Vdem     s_dem  0 pulse(0 {vddd} 240.28225u 10n 10n 499.99u 1m)       $ one tick late, c = 4 to 67
Vblk     s_blk  0 pulse({vddd} 0 255.90725u 10n 10n 445.3025u 500u)   $ idle, c mod 64 = 63 and 0 to 5

Xout     vddd s_ph_p s_ph_n s_dum s_pol s_rest s_dem s_blk ph_p ph_n dum pol rest dem blk gf_phase_out
.ends gf_drivers
