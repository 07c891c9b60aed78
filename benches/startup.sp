gleanfront start-up from a cold supply with sense-pair DC

.include ../circuits/gleanfront.spice
.include cell.spice
.include logic.spice
.include drivers.spice
.include channel.spice

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* The channel idles in reset until 200 us, so the first count c = 0 falls on
* the clock edge at 207.03125 us. With the 2 us output delay of the sequencer
* the second period spans 1.20903125 ms to 2.20903125 ms.
Vrst    rst_ctl 0      pwl 0 0 200u 0 200.01u 1
Ven     en_ctl  0      1
Xseq    rst_ctl en_ctl d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk gf_sequencer

* ------------------------------------------------------------------------------
* Channel and cell
* ------------------------------------------------------------------------------
* The probe is in the solution at power-up, so 200 mV of sense-pair DC is
* present while Cs is still uncharged.
Xch     d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk out_p out_n gf_channel
+ rseg=21300 rin=21300 dc_es_p=0.2

.control
save xch.vref xch.xdut.xbias.fb xch.xdut.outp xch.xdut.outn xch.es_p xch.es_n xch.xdut.xexc.ret
tran 0.5u 2.21m 0 0.5u uic
let ramp_end = 11u
print ramp_end
let vamp = v(xch.xdut.outp) - v(xch.xdut.outn)
meas tran amp_dc avg vamp from=1.20903125m to=2.20903125m

* return loop after the ramp, idle and running
let sol = (v(xch.es_p) + v(xch.es_n)) / 2
meas tran sol_idle avg sol from=150u to=200u
meas tran ret_idle avg xch.xdut.xexc.ret from=150u to=200u
meas tran sol_run avg sol from=1.20903125m to=2.20903125m
wrdata startup.dat v(xch.xdut.xbias.fb) v(xch.vref)
.endc
.end
