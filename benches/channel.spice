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

* ------------------------------------------------------------------------------
* Phase outputs
* ------------------------------------------------------------------------------
* The phases arrive at full swing for the corner's vddd. They are scaled by
* the core supply that is present, so logic levels fall with vddd as they
* would from core-supply cells, and routed to the analog blocks. Both phase
* drivers (drivers.spice and phases.spice) end here.
.subckt gf_phase_out vddd a_ph_p a_ph_n a_dum a_pol a_rest a_dem a_blk
+ ph_p ph_n dum pol rest dem blk
Bph_p    o_ph_p 0 v = v(a_ph_p) * v(vddd) / {vddd}
Bph_n    o_ph_n 0 v = v(a_ph_n) * v(vddd) / {vddd}
Bdum     o_dum  0 v = v(a_dum)  * v(vddd) / {vddd}
Bpol     o_pol  0 v = v(a_pol)  * v(vddd) / {vddd}
Brest    o_rest 0 v = v(a_rest) * v(vddd) / {vddd}
Bdem     o_dem  0 v = v(a_dem)  * v(vddd) / {vddd}
Bblk     o_blk  0 v = v(a_blk)  * v(vddd) / {vddd}

* routing
Rph_p    o_ph_p ph_p 2k
Rph_n    o_ph_n ph_n 2k
Rdum     o_dum  dum  2k
Rpol     o_pol  pol  2k
Rrest    o_rest rest 2k
Rdem     o_dem  dem  2k
Rblk     o_blk  blk  2k
.ends gf_phase_out
