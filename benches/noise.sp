gleanfront amplifier input noise, a .noise estimate

.include ../circuits/bias.spice
.include ../circuits/amp.spice
.include ../circuits/demod.spice
.include ../circuits/buf.spice

* ------------------------------------------------------------------------------
* Supplies and static phases
* ------------------------------------------------------------------------------
* The demodulator is held in its straight phase, so the amplifier sees the
* load it drives while tracking. ngspice has no periodic noise analysis, so
* this is the noise of the amplifier in one phase.
Vvdd    vdd    0      {vdd}
Vvddd   vddd   0      {vddd}
Vref    vref_in 0     1.2
Rref    vref_in vref  10k
Vdem    dem    0      {vddd}
Vblk    blk    0      0
Vrst    rst_amp 0     0
Cadc_p  out_p  0      5p
Cadc_n  out_n  0      5p

* ------------------------------------------------------------------------------
* Noiseless sense pair
* ------------------------------------------------------------------------------
* The cell's own thermal noise is excluded, so every cell element is noiseless.
Vin     sol_p  sol_n  dc 0 ac 1
Rsol    sol_n  0      417      noisy=0
Cdl_p   es_p   sol_p  20n
Rct_p   es_p   sol_p  5Meg     noisy=0
Cdl_n   es_n   sol_n  20n
Rct_n   es_n   sol_n  5Meg     noisy=0
Cpad_p  es_p   0      5p
Cpad_n  es_n   0      5p

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xbias   vdd 0 vref ib_exc ib_amp ib_buf                  bias
Xamp    vdd 0 ib_amp rst_amp es_p es_n outp outn         amp
Xdemod  vdd 0 vddd outp outn dem blk dmp dmn             demod
Xbuf    vdd 0 ib_buf dmp dmn out_p out_n                 buf
Xexc    ib_exc ib_exc vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Cw_outp outp   0      30f
Cw_outn outn   0      30f

.control
* KLU breaks .noise, and the operating point is found by transient as in
* the channel benches.
option sparse
optran 1 1 1 100n 300u 0
noise v(outp,outn) vin dec 10 1k 1k
setplot noise1
let vn_nv = inoise_spectrum * 1e9
print vn_nv
.endc
.end
