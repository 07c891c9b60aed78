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

* Reset released after power-up
* The transient operating point holds every source at its starting value, so
* the reset is released by this RC instead. Its gate follows vdd up, which
* ties each summing node to its output until the outputs have settled (the
* switch opens after about 250 us), and has fallen to a few mV by the end of
* the 6 ms run. At 1 kHz the gate is grounded as before.
Vrst    rst_off 0     0
Rrst    rst_off rst_amp 1Meg
Crst    vdd    rst_amp 1n
Cadc_p  out_p  0      5p
Cadc_n  out_n  0      5p

* ------------------------------------------------------------------------------
* Noiseless sense pair
* ------------------------------------------------------------------------------
* The cell's own thermal noise is excluded, so every cell element is noiseless.
* The solution sits at vsol, where the return amplifier of exc holds it.
Vsol    vsol   0      1.0
Vin     sol_p  sol_n  dc 0 ac 1
Rsol    sol_n  vsol   417      noisy=0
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
* KLU breaks .noise.
option sparse

* Operating point
* The pseudo-resistors carry femtoamperes, far below the current tolerance,
* so Newton accepts the summing nodes wherever the transient operating point
* leaves them. That point is therefore a power-up with the reset closed.
optran 1 1 1 100n 6m 0
op
let vdd_v    = v(vdd)
let rst_v    = v(rst_amp)
let sum_p_v  = v(xamp.inp)
let sum_n_v  = v(xamp.inn)
let out_cm_v = (v(outp) + v(outn)) / 2
print vdd_v rst_v sum_p_v sum_n_v out_cm_v

* Noise from 10 Hz to 1 MHz
* reset clears the state of the first run, so the noise analysis finds its
* operating point along exactly the same path. The figure is the sweep's
* point at 1 kHz, and the whole density curve is kept for the datasheet.
reset
noise v(outp,outn) vin dec 10 10 1Meg
* A sweep ends on its integrated noise, so the spectrum is the plot before.
setplot previous
let vn_freq_hz = frequency[20]
let vn_raw_nv = inoise_spectrum[20] * 1e9
print vn_freq_hz vn_raw_nv
wrdata noise_density.dat inoise_spectrum
.endc
.end
