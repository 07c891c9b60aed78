gleanfront start-up from a cold supply with sense-pair DC

.include ../circuits/gleanfront.spice
.include cell.spice
.include logic.spice

* ------------------------------------------------------------------------------
* Supplies from zero
* ------------------------------------------------------------------------------
* The channel idles in reset until 200 us, so the first count c = 0 falls on
* the clock edge at 207.03125 us. With the 2 us output delay of the sequencer
* the second period spans 1.20903125 ms to 2.20903125 ms.
Vvdd    vdd_in  0      pwl 0 0 1u 0 11u {vdd}
Rvdd    vdd_in  vdd    1
Vvddd   vddd_in 0      pwl 0 0 21u 0 31u {vddd}
Rvddd   vddd_in vddd   1
Vref    vref_in 0      1.2
Rref    vref_in vref   10k
Vrst    rst_ctl 0      pwl 0 0 200u 0 200.01u 1
Ven     en_ctl  0      1
Cadc_p  out_p   0      5p
Cadc_n  out_n   0      5p

* ------------------------------------------------------------------------------
* Channel and cell
* ------------------------------------------------------------------------------
* The probe is in the solution at power-up, so 200 mV of sense-pair DC is
* present while Cs is still uncharged.
Xseq    rst_ctl en_ctl d_ph_p d_ph_n d_dum d_rest d_dem d_blk gf_sequencer
Xdrive  vddd 0 d_ph_p d_ph_n d_dum d_rest d_dem d_blk ph_p ph_n dum rest dem blk gf_drivers
Xdut    vdd 0 vddd vref ph_p ph_n dum rest dem blk ea_p ea_n es_p es_n out_p out_n gleanfront
Xcell   ea_p ea_n es_p es_n 0 gf_cell rseg=21300 rin=21300 dc_es_p=0.2

.control
save vref xdut.xbias.fb xdut.outp xdut.outn
tran 0.5u 2.21m 0 0.5u uic
let ramp_end = 11u
print ramp_end
let vamp = v(xdut.outp) - v(xdut.outn)
meas tran amp_dc avg vamp from=1.20903125m to=2.20903125m
wrdata startup.dat v(xdut.xbias.fb) v(vref)
.endc
.end
