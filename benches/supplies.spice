* ==============================================================================
* supplies.spice  sequencer controls of the channel benches
* ==============================================================================
* The reset is released at 200 us, so the first count c = 0 falls on the
* clock edge at 207.03125 us. With the 2 us output delay the phases of period
* n start at (n - 1) ms + 209.03125 us, so periods 3 and 4 span 2.20903125 ms
* to 4.20903125 ms.
Vrst    rst_ctl 0      pwl 0 0 200u 0 200.01u 1
Ven     en_ctl  0      1
Xseq    rst_ctl en_ctl d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk gf_sequencer
