gleanfront loop gains of the amplifier, CMFB, bias and buffers

.include ../circuits/bias.spice
.include ../circuits/amp.spice
.include ../circuits/demod.spice
.include ../circuits/buf.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Each loop has its own instances, so all of them are probed in the same two
* AC runs: every voltage injection in the first, every current injection in
* the second. Each break is x (driver) to y (load) through Vinj y x.
Vvdd    vdd     0       {vdd}
Vvddd   vddd    0       {vddd}
Vref    vref_in 0       1.2
Rref    vref_in vref    10k
Vzero   rst_off 0       0
Vdem    dem     0       {vddd}
Vblk    blk     0       0

.param vac=1
.param iac=0

* ------------------------------------------------------------------------------
* Amplifier, differential loop
* ------------------------------------------------------------------------------
* Broken at the OTA outputs, driven in antiphase, because the input pair and
* the capacitor array share the summing nodes inside amp_core. The demodulator
* tracks straight, so the buffer's filter loads the outputs.
Xbias_d   vdd 0 vref ib_exc_d ib_amp_d ib_buf_d                      bias
Xab_d     vdd 0 ib_amp_d vbn_d vbpc_d vbnc_d vcm_d                   amp_bias
Xota_d    vdd 0 tail_d foldn_d foldp_d ota_p_d ota_n_d cmfb_d ib_amp_d vbn_d vbpc_d vbnc_d amp_ota
Xcmfb_d   vdd 0 outp_d outn_d vcm_d ib_amp_d cmfb_d                  amp_cmfb
Xcore_d   0 tail_d foldn_d foldp_d sum_p_d sum_n_d es_p_d es_n_d outp_d outn_d amp_core
Xfb_d     vdd 0 rst_off sum_p_d sum_n_d outp_d outn_d                amp_feedback
Xdemod_d  vdd 0 vddd outp_d outn_d dem blk dmp_d dmn_d              demod
Xbuf_d    vdd 0 ib_buf_d dmp_d dmn_d out_p_d out_n_d                buf
Xexc_d    ib_exc_d ib_exc_d vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Vinj_p_d  outp_d ota_p_d dc 0 ac {vac}
Vinj_n_d  outn_d ota_n_d dc 0 ac {-vac}
Iinj_p_d  0 ota_p_d dc 0 ac {iac}
Iinj_n_d  0 ota_n_d dc 0 ac {-iac}
Vsol_p_d  sol_p_d 0 1.0
Vsol_n_d  sol_n_d 0 1.0
Cdl_p_d   es_p_d sol_p_d 20n
Rct_p_d   es_p_d sol_p_d 5Meg
Cdl_n_d   es_n_d sol_n_d 20n
Rct_n_d   es_n_d sol_n_d 5Meg
Cw_outp_d outp_d 0 30f
Cw_outn_d outn_d 0 30f
Cadc_p_d  out_p_d 0 5p
Cadc_n_d  out_n_d 0 5p

* ------------------------------------------------------------------------------
* Amplifier, common-mode loop
* ------------------------------------------------------------------------------
* Broken where the CMFB diode drives the gates of the folding sinks.
Xbias_c   vdd 0 vref ib_exc_c ib_amp_c ib_buf_c                      bias
Xab_c     vdd 0 ib_amp_c vbn_c vbpc_c vbnc_c vcm_c                   amp_bias
Xota_c    vdd 0 tail_c foldn_c foldp_c outp_c outn_c ota_cm_c ib_amp_c vbn_c vbpc_c vbnc_c amp_ota
Xcmfb_c   vdd 0 outp_c outn_c vcm_c ib_amp_c cmfb_c                  amp_cmfb
Xcore_c   0 tail_c foldn_c foldp_c sum_p_c sum_n_c es_p_c es_n_c outp_c outn_c amp_core
Xfb_c     vdd 0 rst_off sum_p_c sum_n_c outp_c outn_c                amp_feedback
Xdemod_c  vdd 0 vddd outp_c outn_c dem blk dmp_c dmn_c              demod
Xbuf_c    vdd 0 ib_buf_c dmp_c dmn_c out_p_c out_n_c                buf
Xexc_c    ib_exc_c ib_exc_c vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Vinj_c    ota_cm_c cmfb_c dc 0 ac {vac}
Iinj_c    0 cmfb_c dc 0 ac {iac}
Vsol_p_c  sol_p_c 0 1.0
Vsol_n_c  sol_n_c 0 1.0
Cdl_p_c   es_p_c sol_p_c 20n
Rct_p_c   es_p_c sol_p_c 5Meg
Cdl_n_c   es_n_c sol_n_c 20n
Rct_n_c   es_n_c sol_n_c 5Meg
Cw_outp_c outp_c 0 30f
Cw_outn_c outn_c 0 30f
Cadc_p_c  out_p_c 0 5p
Cadc_n_c  out_n_c 0 5p

* ------------------------------------------------------------------------------
* V-to-I bias loop
* ------------------------------------------------------------------------------
Xota_v    vdd 0 vref fb_v gate_x_v nbias_v                           bias_ota
Xcore_v   vdd 0 gate_y_v fb_v nbias_v ib_exc_v ib_amp_v ib_buf_v     bias_core
Xle_v     ib_exc_v ib_exc_v vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Xla_v     ib_amp_v ib_amp_v vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Xlb_v     ib_buf_v ib_buf_v vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Vinj_v    gate_y_v gate_x_v dc 0 ac {vac}
Iinj_v    0 gate_x_v dc 0 ac {iac}

* ------------------------------------------------------------------------------
* Buffer followers
* ------------------------------------------------------------------------------
* Broken between each follower output and its inverting input, with the
* input at mid-supply and the ADC load on the output.
Xbias_b   vdd 0 vref ib_exc_b ib_amp_b ib_buf_b                      bias
Xle_b     ib_exc_b ib_exc_b vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Xla_b     ib_amp_b ib_amp_b vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
XMb1_b    ib_buf_b ib_buf_b vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
XMb2_b    nbias_b ib_buf_b vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
XMb3_b    nbias_b nbias_b 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Vhold_b   hold_b 0 {vdd/2}
Xfol_p    vdd 0 nbias_b hold_b inn_p_b out_p_b buf_opamp_n
Xfol_n    vdd 0 ib_buf_b hold_b inn_n_b out_n_b buf_opamp_p
Vinj_bp   inn_p_b out_p_b dc 0 ac {vac}
Iinj_bp   0 out_p_b dc 0 ac {iac}
Vinj_bn   inn_n_b out_n_b dc 0 ac {vac}
Iinj_bn   0 out_n_b dc 0 ac {iac}
Cout_p_b  out_p_b 0 5.1p
Cout_n_b  out_n_b 0 5.1p

.control
* The pseudo-resistors leave the plain operating point ill-conditioned, so
* it is found by 300 us of transient.
optran 1 1 1 100n 300u 0
ac dec 20 1 1G
wrdata amp_v.dat v(sum_p_d)-v(sum_n_d) v(ota_p_d)-v(ota_n_d)
wrdata cmfb_v.dat v(cmfb_c) v(ota_cm_c)
wrdata vtoi_v.dat v(gate_x_v) v(gate_y_v)
wrdata buf_p_v.dat v(out_p_b) v(inn_p_b)
wrdata buf_n_v.dat v(out_n_b) v(inn_n_b)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 1G
wrdata amp_i.dat (i(vinj_p_d)-i(vinj_n_d))/2
wrdata cmfb_i.dat i(vinj_c)
wrdata vtoi_i.dat i(vinj_v)
wrdata buf_p_i.dat i(vinj_bp)
wrdata buf_n_i.dat i(vinj_bn)
.endc
.end
