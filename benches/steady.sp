gleanfront amplifier summing-node bias in continuous use

.include ../circuits/bias.spice
.include ../circuits/amp.spice
.include ../circuits/demod.spice
.include ../circuits/buf.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* The demodulator tracks straight, as in the noise bench. The reset is closed
* while the transient operating point is found and opens once at 1 ms. From
* then on only the pseudo-resistors and the junction leakage around them act
* on the summing nodes.
*
* The bench ground vss sits vdd/2 below node 0, so the summing nodes sit
* near 0 V. Each cap_cmim unit of the kit has 55 mohm in series, and at
* 1.5 V the roundoff of the voltage across it is a spurious current of a few
* femtoamperes, which made the nodes fall by about 1 mV/s at ss_cold and
* ff_hot.
Vshift  vss     0       {-vdd/2}
Vvdd    vdd     vss     {vdd}
Vvddd   vddd    vss     {vddd}
Vref    vref_in vss     1.2
Rref    vref_in vref    10k
Vdem    dem     vss     {vddd}
Vblk    blk     vss     0
Vrst    rst_amp vss     pwl(0 {vdd} 1m {vdd} 1.1m 0)
Cadc_p  out_p   vss     5p
Cadc_n  out_n   vss     5p

* ------------------------------------------------------------------------------
* Sense pair
* ------------------------------------------------------------------------------
* The solution sits at vsol, where the return amplifier of exc holds it.
Vsol    vsol    vss     1.0
Rin_p   vsol    sol_p   208.5
Rin_n   vsol    sol_n   208.5
Cdl_p   es_p    sol_p   20n
Rct_p   es_p    sol_p   5Meg
Cdl_n   es_n    sol_n   20n
Rct_n   es_n    sol_n   5Meg
Cpad_p  es_p    vss     5p
Cpad_n  es_n    vss     5p

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xbias   vdd vss vref ib_exc ib_amp ib_buf                  bias
Xamp    vdd vss ib_amp rst_amp es_p es_n outp outn         amp
Xdemod  vdd vss vddd outp outn dem blk dmp dmn             demod
Xbuf    vdd vss ib_buf dmp dmn out_p out_n                 buf
Xexc    ib_exc ib_exc vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Cw_outp outp    vss     30f
Cw_outn outn    vss     30f

.control
set num_threads=1
option method=gear

* The default gmin of 1e-12 S is a picoampere at 1.6 V, about a thousand
* times the leakage that sets the summing nodes, so it is taken far below.
* The figures moved by no printed digit with 1e-12 S at ss_cold, nor with
* 1e-9 S at tt, so gmin does not reach the junctions of the PSP models.
option gmin=1e-18

* Operating point with the reset closed
optran 0 0 0 0.1u 300u 0

* Reset opened once
* A largest step of 10 s lost the transient operating point at its first
* time point, so the steps stay at 1 s.
save v(xamp.inp) v(xamp.inn) v(outp) v(outn) v(xamp.tail) v(xamp.foldn) v(xamp.foldp) v(rst_amp) v(vdd) v(vss)
tran 10u 1000 0 1

* Summing nodes at 500 s and 1000 s, input pair and outputs at 1000 s
let inp   = v(xamp.inp) - v(vss)
let inn   = v(xamp.inn) - v(vss)
let outp  = v(outp) - v(vss)
let outn  = v(outn) - v(vss)
let tail  = v(xamp.tail) - v(vss)
let foldn = v(xamp.foldn) - v(vss)
let foldp = v(xamp.foldp) - v(vss)
let rst   = v(rst_amp) - v(vss)
let vdd   = v(vdd) - v(vss)
meas tran sum_p_early find inp   at=500
meas tran sum_n_early find inn   at=500
meas tran sum_p_v     find inp   at=1000
meas tran sum_n_v     find inn   at=1000
meas tran out_p_v     find outp  at=1000
meas tran out_n_v     find outn  at=1000
meas tran tail_v      find tail  at=1000
meas tran foldn_v     find foldn at=1000
meas tran foldp_v     find foldp at=1000
meas tran rst_v       find rst   at=1000
meas tran vdd_v       find vdd   at=1000
.endc
.end
