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
*
* The amplifier reset is closed for the first 50 us of the transient that
* finds the operating point, so the summing nodes start at the output common
* mode and the pseudo-resistors hold them there. Its DC value, which the AC
* runs see, leaves the reset open.
Vvdd    vdd     0       {vdd}
Vvddd   vddd    0       {vddd}
Vref    vref_in 0       1.2
Rref    vref_in vref    10k
Vrst    rst_off 0       dc 0 pwl(0 {vdd} 50u {vdd} 50.1u 0)
Vdem    dem     0       {vddd}
Vblk    blk     0       0
Vmid    mid     0       {vdd/2}
Vsol    sol     0       1.0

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
* Broken between the error amplifier output and the dominant-pole gate. The
* amplifier and the buffer sink their own reference currents. The excitation
* mirror input is an rppd load with about the same 1.3 V drop, so the deck
* does not depend on the excitation's control ports.
Xota_v    vdd 0 vref fb_v gate_x_v nbias_v                           bias_ota
Xcore_v   vdd 0 gate_y_v fb_v nbias_v ib_exc_v ib_amp_v ib_buf_v     bias_core
Vinj_v    gate_y_v gate_x_v dc 0 ac {vac}
Iinj_v    0 gate_x_v dc 0 ac {iac}
XRexc_v   vdd ib_exc_v 0 rppd w=1u l=2000u b=0                        $ about 520 kohm, 1.3 V at 2.5 uA
Xamp_v    vdd 0 ib_amp_v rst_off sol sol outp_v outn_v               amp
Xbuf_v    vdd 0 ib_buf_v mid mid out_p_v out_n_v                     buf
Cadc_p_v  out_p_v 0 5p
Cadc_n_v  out_n_v 0 5p

* ------------------------------------------------------------------------------
* Buffer followers
* ------------------------------------------------------------------------------
* Each follower is a second copy of buf's op amp, broken between its output
* and its inverting input, with the input at mid-supply and the ADC load on
* the output. The whole buf block sinks ib_buf, so its own diode sets the
* PMOS-input follower's bias. The NMOS-input follower's bias diode is inside
* buf, so its tail gate takes the bias block's nbias instead, a diode of the
* same W/L that sits about 9 mV lower at tt.
Xota_b    vdd 0 vref fb_b gate_b nbias_b                             bias_ota
Xcore_b   vdd 0 gate_b fb_b nbias_b ib_exc_b ib_amp_b ib_buf_b       bias_core
XRexc_b   vdd ib_exc_b 0 rppd w=1u l=2000u b=0                        $ plain load, keeps the sink saturated
XRamp_b   vdd ib_amp_b 0 rppd w=1u l=2000u b=0                        $ plain load, keeps the sink saturated
Xbuf_b    vdd 0 ib_buf_b mid mid out_p_bb out_n_bb                   buf
Cadc_p_bb out_p_bb 0 5p
Cadc_n_bb out_n_bb 0 5p
Xfol_p    vdd 0 nbias_b  mid inn_p_b out_p_b                         buf_opamp_n
Xfol_n    vdd 0 ib_buf_b mid inn_n_b out_n_b                         buf_opamp_p
Vinj_bp   inn_p_b out_p_b dc 0 ac {vac}
Iinj_bp   0 out_p_b dc 0 ac {iac}
Vinj_bn   inn_n_b out_n_b dc 0 ac {vac}
Iinj_bn   0 out_n_b dc 0 ac {iac}
Cout_p_b  out_p_b 0 5.1p
Cout_n_b  out_n_b 0 5.1p

.control
* The pseudo-resistors leave the plain operating point ill-conditioned, so
* it is found by 300 us of transient. Each AC run gets its own operating
* point, so the voltages that prove it are printed before each run.
optran 1 1 1 100n 300u 0

* voltage injection
op
let op_vdd        = v(vdd)
let op_amp_sum_p  = v(sum_p_d)
let op_amp_sum_n  = v(sum_n_d)
let op_amp_out_p  = v(outp_d)
let op_amp_out_n  = v(outn_d)
let op_cmfb_sum_p = v(sum_p_c)
let op_cmfb_sum_n = v(sum_n_c)
let op_cmfb_out_p = v(outp_c)
let op_cmfb_out_n = v(outn_c)
let op_vtoi_fb    = v(fb_v)
let op_buf_fb     = v(fb_b)
let op_buf_in     = v(mid)
let op_buf_out_p  = v(out_p_b)
let op_buf_out_n  = v(out_n_b)
print op_vdd op_amp_sum_p op_amp_sum_n op_amp_out_p op_amp_out_n
print op_cmfb_sum_p op_cmfb_sum_n op_cmfb_out_p op_cmfb_out_n
print op_vtoi_fb op_buf_fb op_buf_in op_buf_out_p op_buf_out_n
ac dec 20 1 1G
wrdata amp_v.dat v(ota_p_d)-v(ota_n_d) v(outp_d)-v(outn_d)
wrdata cmfb_v.dat v(cmfb_c) v(ota_cm_c)
wrdata vtoi_v.dat v(gate_x_v) v(gate_y_v)
wrdata buf_p_v.dat v(out_p_b) v(inn_p_b)
wrdata buf_n_v.dat v(out_n_b) v(inn_n_b)

* current injection
alterparam vac=0
alterparam iac=1
reset
op
let op2_vdd        = v(vdd)
let op2_amp_sum_p  = v(sum_p_d)
let op2_amp_sum_n  = v(sum_n_d)
let op2_amp_out_p  = v(outp_d)
let op2_amp_out_n  = v(outn_d)
let op2_cmfb_sum_p = v(sum_p_c)
let op2_cmfb_sum_n = v(sum_n_c)
let op2_cmfb_out_p = v(outp_c)
let op2_cmfb_out_n = v(outn_c)
let op2_vtoi_fb    = v(fb_v)
let op2_buf_fb     = v(fb_b)
let op2_buf_in     = v(mid)
let op2_buf_out_p  = v(out_p_b)
let op2_buf_out_n  = v(out_n_b)
print op2_vdd op2_amp_sum_p op2_amp_sum_n op2_amp_out_p op2_amp_out_n
print op2_cmfb_sum_p op2_cmfb_sum_n op2_cmfb_out_p op2_cmfb_out_n
print op2_vtoi_fb op2_buf_fb op2_buf_in op2_buf_out_p op2_buf_out_n
ac dec 20 1 1G
wrdata amp_i.dat (i(vinj_p_d)-i(vinj_n_d))/2
wrdata cmfb_i.dat i(vinj_c)
wrdata vtoi_i.dat i(vinj_v)
wrdata buf_p_i.dat i(vinj_bp)
wrdata buf_n_i.dat i(vinj_bn)
.endc
.end
