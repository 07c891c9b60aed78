* ==============================================================================
* model_supplies.spice  supplies of the model's block decks
* ==============================================================================
* The same ramps and source impedances as each channel of channel.spice.
Vvdd    vdd_in  0      pwl 0 0 1u 0 11u {vdd}
Rvdd    vdd_in  vdd    1
Cdec    vdd     0      200p
Vvddd   vddd_in 0      pwl 0 0 21u 0 31u {vddd}
Rvddd   vddd_in vddd   1
Vref    vref_in 0      1.2
Rref    vref_in vref   10k
