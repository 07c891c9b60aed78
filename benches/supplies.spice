* ==============================================================================
* supplies.spice  bench supplies, reference and ADC load
* ==============================================================================
* The reset is released at 5 us, so the first count c = 0 falls on the clock
* edge at 11.71875 us and periods 3 and 4 span 2.01171875 ms to 4.01171875 ms.
Vvdd    vdd_in  0      {vdd}
Rvdd    vdd_in  vdd    1
Vvddd   vddd_in 0      {vddd}
Rvddd   vddd_in vddd   1
Vref    vref_in 0      1.2
Rref    vref_in vref   10k
Vrst    rst_ctl 0      pwl 0 0 5u 0 5.01u 1
Ven     en_ctl  0      1
Cadc_p  out_p   0      5p
Cadc_n  out_n   0      5p
