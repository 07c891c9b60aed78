* ==============================================================================
* channel.spice  one channel with its cell, supplies and drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Bench channel
* ------------------------------------------------------------------------------
* Each instance has its own supplies, so several cells run side by side in
* one transient from one sequencer. d_cosim can't be reset, so runs one after
* the other in one deck are not possible.
* Every run starts from zero, vdd ramped over 10 us and vddd 20 us later,
* because the plain operating point fails on the pseudo-resistors and the
* held demodulator nodes. vdd carries 200 pF of chip decoupling. The channel
* idles in reset until 200 us, so Cs charges to the electrode DC before the
* first period.
.subckt gf_channel d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk out_p out_n
+ rseg=417 rin=417 dc_ea_p=0 dc_ea_n=0 dc_es_p=0 dc_es_n=0
Vvdd    vdd_in  0      pwl 0 0 1u 0 11u {vdd}
Rvdd    vdd_in  vdd    1
Cdec    vdd     0      200p
Vvddd   vddd_in 0      pwl 0 0 21u 0 31u {vddd}
Rvddd   vddd_in vddd   1
Vref    vref_in 0      1.2
Rref    vref_in vref   10k
Cadc_p  out_p   0      5p
Cadc_n  out_n   0      5p

Xdrive  vddd 0 d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk ph_p ph_n dum pol rest dem blk gf_drivers
Xdut    vdd 0 vddd vref ph_p ph_n dum pol rest dem blk ea_p ea_n es_p es_n out_p out_n gleanfront
Xcell   ea_p ea_n es_p es_n 0 gf_cell rseg={rseg} rin={rin}
+ dc_ea_p={dc_ea_p} dc_ea_n={dc_ea_n} dc_es_p={dc_es_p} dc_es_n={dc_es_n}
.ends gf_channel
