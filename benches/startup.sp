gleanfront start-up from a cold supply with sense-pair DC

.include ../circuits/gleanfront.spice
.include cell.spice
.include logic.spice

* ------------------------------------------------------------------------------
* Supplies from zero
* ------------------------------------------------------------------------------
* Each ramp is cut into 100 segments, which holds the time step below 0.1 us
* while the bias kicks itself on. ngspice loses convergence there with
* longer steps. vdd carries 200 pF of chip decoupling.
* The channel idles in reset until 200 us, so the first count c = 0 falls on
* the clock edge at 207.03125 us. With the 2 us output delay of the sequencer
* the second period spans 1.20903125 ms to 2.20903125 ms.
Vvdd    vdd_in  0      pwl
+ 0u 0 1u 0 1.1u {vdd*0.01} 1.2u {vdd*0.02} 1.3u {vdd*0.03} 1.4u {vdd*0.04}
+ 1.5u {vdd*0.05} 1.6u {vdd*0.06} 1.7u {vdd*0.07} 1.8u {vdd*0.08} 1.9u {vdd*0.09} 2u {vdd*0.10}
+ 2.1u {vdd*0.11} 2.2u {vdd*0.12} 2.3u {vdd*0.13} 2.4u {vdd*0.14} 2.5u {vdd*0.15} 2.6u {vdd*0.16}
+ 2.7u {vdd*0.17} 2.8u {vdd*0.18} 2.9u {vdd*0.19} 3u {vdd*0.20} 3.1u {vdd*0.21} 3.2u {vdd*0.22}
+ 3.3u {vdd*0.23} 3.4u {vdd*0.24} 3.5u {vdd*0.25} 3.6u {vdd*0.26} 3.7u {vdd*0.27} 3.8u {vdd*0.28}
+ 3.9u {vdd*0.29} 4u {vdd*0.30} 4.1u {vdd*0.31} 4.2u {vdd*0.32} 4.3u {vdd*0.33} 4.4u {vdd*0.34}
+ 4.5u {vdd*0.35} 4.6u {vdd*0.36} 4.7u {vdd*0.37} 4.8u {vdd*0.38} 4.9u {vdd*0.39} 5u {vdd*0.40}
+ 5.1u {vdd*0.41} 5.2u {vdd*0.42} 5.3u {vdd*0.43} 5.4u {vdd*0.44} 5.5u {vdd*0.45} 5.6u {vdd*0.46}
+ 5.7u {vdd*0.47} 5.8u {vdd*0.48} 5.9u {vdd*0.49} 6u {vdd*0.50} 6.1u {vdd*0.51} 6.2u {vdd*0.52}
+ 6.3u {vdd*0.53} 6.4u {vdd*0.54} 6.5u {vdd*0.55} 6.6u {vdd*0.56} 6.7u {vdd*0.57} 6.8u {vdd*0.58}
+ 6.9u {vdd*0.59} 7u {vdd*0.60} 7.1u {vdd*0.61} 7.2u {vdd*0.62} 7.3u {vdd*0.63} 7.4u {vdd*0.64}
+ 7.5u {vdd*0.65} 7.6u {vdd*0.66} 7.7u {vdd*0.67} 7.8u {vdd*0.68} 7.9u {vdd*0.69} 8u {vdd*0.70}
+ 8.1u {vdd*0.71} 8.2u {vdd*0.72} 8.3u {vdd*0.73} 8.4u {vdd*0.74} 8.5u {vdd*0.75} 8.6u {vdd*0.76}
+ 8.7u {vdd*0.77} 8.8u {vdd*0.78} 8.9u {vdd*0.79} 9u {vdd*0.80} 9.1u {vdd*0.81} 9.2u {vdd*0.82}
+ 9.3u {vdd*0.83} 9.4u {vdd*0.84} 9.5u {vdd*0.85} 9.6u {vdd*0.86} 9.7u {vdd*0.87} 9.8u {vdd*0.88}
+ 9.9u {vdd*0.89} 10u {vdd*0.90} 10.1u {vdd*0.91} 10.2u {vdd*0.92} 10.3u {vdd*0.93} 10.4u {vdd*0.94}
+ 10.5u {vdd*0.95} 10.6u {vdd*0.96} 10.7u {vdd*0.97} 10.8u {vdd*0.98} 10.9u {vdd*0.99} 11u {vdd*1.00}
Rvdd    vdd_in  vdd    1
Cdec    vdd     0      200p
Vvddd   vddd_in 0      pwl
+ 0u 0 21u 0 21.1u {vddd*0.01} 21.2u {vddd*0.02} 21.3u {vddd*0.03} 21.4u {vddd*0.04}
+ 21.5u {vddd*0.05} 21.6u {vddd*0.06} 21.7u {vddd*0.07} 21.8u {vddd*0.08} 21.9u {vddd*0.09} 22u {vddd*0.10}
+ 22.1u {vddd*0.11} 22.2u {vddd*0.12} 22.3u {vddd*0.13} 22.4u {vddd*0.14} 22.5u {vddd*0.15} 22.6u {vddd*0.16}
+ 22.7u {vddd*0.17} 22.8u {vddd*0.18} 22.9u {vddd*0.19} 23u {vddd*0.20} 23.1u {vddd*0.21} 23.2u {vddd*0.22}
+ 23.3u {vddd*0.23} 23.4u {vddd*0.24} 23.5u {vddd*0.25} 23.6u {vddd*0.26} 23.7u {vddd*0.27} 23.8u {vddd*0.28}
+ 23.9u {vddd*0.29} 24u {vddd*0.30} 24.1u {vddd*0.31} 24.2u {vddd*0.32} 24.3u {vddd*0.33} 24.4u {vddd*0.34}
+ 24.5u {vddd*0.35} 24.6u {vddd*0.36} 24.7u {vddd*0.37} 24.8u {vddd*0.38} 24.9u {vddd*0.39} 25u {vddd*0.40}
+ 25.1u {vddd*0.41} 25.2u {vddd*0.42} 25.3u {vddd*0.43} 25.4u {vddd*0.44} 25.5u {vddd*0.45} 25.6u {vddd*0.46}
+ 25.7u {vddd*0.47} 25.8u {vddd*0.48} 25.9u {vddd*0.49} 26u {vddd*0.50} 26.1u {vddd*0.51} 26.2u {vddd*0.52}
+ 26.3u {vddd*0.53} 26.4u {vddd*0.54} 26.5u {vddd*0.55} 26.6u {vddd*0.56} 26.7u {vddd*0.57} 26.8u {vddd*0.58}
+ 26.9u {vddd*0.59} 27u {vddd*0.60} 27.1u {vddd*0.61} 27.2u {vddd*0.62} 27.3u {vddd*0.63} 27.4u {vddd*0.64}
+ 27.5u {vddd*0.65} 27.6u {vddd*0.66} 27.7u {vddd*0.67} 27.8u {vddd*0.68} 27.9u {vddd*0.69} 28u {vddd*0.70}
+ 28.1u {vddd*0.71} 28.2u {vddd*0.72} 28.3u {vddd*0.73} 28.4u {vddd*0.74} 28.5u {vddd*0.75} 28.6u {vddd*0.76}
+ 28.7u {vddd*0.77} 28.8u {vddd*0.78} 28.9u {vddd*0.79} 29u {vddd*0.80} 29.1u {vddd*0.81} 29.2u {vddd*0.82}
+ 29.3u {vddd*0.83} 29.4u {vddd*0.84} 29.5u {vddd*0.85} 29.6u {vddd*0.86} 29.7u {vddd*0.87} 29.8u {vddd*0.88}
+ 29.9u {vddd*0.89} 30u {vddd*0.90} 30.1u {vddd*0.91} 30.2u {vddd*0.92} 30.3u {vddd*0.93} 30.4u {vddd*0.94}
+ 30.5u {vddd*0.95} 30.6u {vddd*0.96} 30.7u {vddd*0.97} 30.8u {vddd*0.98} 30.9u {vddd*0.99} 31u {vddd*1.00}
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
tran 0.5u 2.21m 0 0.25u uic
let ramp_end = 11u
print ramp_end
let vamp = v(xdut.outp) - v(xdut.outn)
meas tran amp_dc avg vamp from=1.20903125m to=2.20903125m
wrdata startup.dat v(xdut.xbias.fb) v(vref)
.endc
.end
