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
* Amplifier loops
* ------------------------------------------------------------------------------
* The sense inputs are driven as in the channel: from the held solution
* through half of the inner segment, the inner electrode's double layer and
* its 5 pF pad. The demodulator tracks straight, so the buffer's filter loads
* the outputs.
.subckt gf_sense_drive sol es_p es_n rhalf=208.5
Rin_p   sol  sol_p {rhalf}
Rin_n   sol  sol_n {rhalf}
Cdl_p   es_p sol_p 20n
Rct_p   es_p sol_p 5Meg
Cdl_n   es_n sol_n 20n
Rct_n   es_n sol_n 5Meg
Cpad_p  es_p 0     5p
Cpad_n  es_n 0     5p
.ends gf_sense_drive

* Differential loop, broken at the OTA outputs and driven in antiphase,
* because the input pair and the capacitor array share the summing nodes
* inside amp_core.
.subckt gf_amp_diff_loop vdd vddd vref rst_amp dem blk sol
+ rhalf=208.5
Xbias   vdd 0 vref ib_exc ib_amp ib_buf                      bias
Xab     vdd 0 ib_amp vbn vbpc vbnc vcm                       amp_bias
Xota    vdd 0 tail foldn foldp ota_p ota_n cmfb ib_amp vbn vbpc vbnc amp_ota
Xcmfb   vdd 0 outp outn vcm ib_amp cmfb                      amp_cmfb
Xcore   0 tail foldn foldp sum_p sum_n es_p es_n outp outn   amp_core
Xfb     vdd 0 rst_amp sum_p sum_n outp outn                  amp_feedback
Xdemod  vdd 0 vddd outp outn dem blk dmp dmn                 demod
Xbuf    vdd 0 ib_buf dmp dmn out_p out_n                     buf
Xexc    ib_exc ib_exc vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Vinj_p  outp ota_p dc 0 ac {vac}
Vinj_n  outn ota_n dc 0 ac {-vac}
Iinj_p  0 ota_p dc 0 ac {iac}
Iinj_n  0 ota_n dc 0 ac {-iac}
Xsense  sol es_p es_n gf_sense_drive rhalf={rhalf}
Cw_outp outp 0 30f
Cw_outn outn 0 30f
Cadc_p  out_p 0 5p
Cadc_n  out_n 0 5p
.ends gf_amp_diff_loop

* Common-mode loop, broken where the CMFB diode drives the gates of the
* folding sinks. The source impedance moves the summing nodes' common mode
* through Cs, so this loop is taken at both resistances as well.
.subckt gf_amp_cm_loop vdd vddd vref rst_amp dem blk sol
+ rhalf=208.5
Xbias   vdd 0 vref ib_exc ib_amp ib_buf                      bias
Xab     vdd 0 ib_amp vbn vbpc vbnc vcm                       amp_bias
Xota    vdd 0 tail foldn foldp outp outn ota_cm ib_amp vbn vbpc vbnc amp_ota
Xcmfb   vdd 0 outp outn vcm ib_amp cmfb                      amp_cmfb
Xcore   0 tail foldn foldp sum_p sum_n es_p es_n outp outn   amp_core
Xfb     vdd 0 rst_amp sum_p sum_n outp outn                  amp_feedback
Xdemod  vdd 0 vddd outp outn dem blk dmp dmn                 demod
Xbuf    vdd 0 ib_buf dmp dmn out_p out_n                     buf
Xexc    ib_exc ib_exc vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Vinj    ota_cm cmfb dc 0 ac {vac}
Iinj    0 cmfb dc 0 ac {iac}
Xsense  sol es_p es_n gf_sense_drive rhalf={rhalf}
Cw_outp outp 0 30f
Cw_outn outn 0 30f
Cadc_p  out_p 0 5p
Cadc_n  out_n 0 5p
.ends gf_amp_cm_loop

Xamp_417   vdd vddd vref rst_off dem blk sol gf_amp_diff_loop rhalf=208.5
Xamp_21k   vdd vddd vref rst_off dem blk sol gf_amp_diff_loop rhalf=10.65k
Xcmfb_417  vdd vddd vref rst_off dem blk sol gf_amp_cm_loop   rhalf=208.5
Xcmfb_21k  vdd vddd vref rst_off dem blk sol gf_amp_cm_loop   rhalf=10.65k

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
let op_vdd                = v(vdd)
let op_amp_417_sum_p      = v(xamp_417.sum_p)
let op_amp_417_sum_n      = v(xamp_417.sum_n)
let op_amp_417_out_p      = v(xamp_417.outp)
let op_amp_417_out_n      = v(xamp_417.outn)
let op_amp_21k_sum_p      = v(xamp_21k.sum_p)
let op_amp_21k_sum_n      = v(xamp_21k.sum_n)
let op_amp_21k_out_p      = v(xamp_21k.outp)
let op_amp_21k_out_n      = v(xamp_21k.outn)
let op_cmfb_417_sum_p     = v(xcmfb_417.sum_p)
let op_cmfb_417_sum_n     = v(xcmfb_417.sum_n)
let op_cmfb_417_out_p     = v(xcmfb_417.outp)
let op_cmfb_417_out_n     = v(xcmfb_417.outn)
let op_cmfb_21k_sum_p     = v(xcmfb_21k.sum_p)
let op_cmfb_21k_sum_n     = v(xcmfb_21k.sum_n)
let op_cmfb_21k_out_p     = v(xcmfb_21k.outp)
let op_cmfb_21k_out_n     = v(xcmfb_21k.outn)
let op_vtoi_fb            = v(fb_v)
let op_buf_fb             = v(fb_b)
let op_buf_in             = v(mid)
let op_buf_out_p          = v(out_p_b)
let op_buf_out_n          = v(out_n_b)
print op_vdd
print op_amp_417_sum_p op_amp_417_sum_n op_amp_417_out_p op_amp_417_out_n
print op_amp_21k_sum_p op_amp_21k_sum_n op_amp_21k_out_p op_amp_21k_out_n
print op_cmfb_417_sum_p op_cmfb_417_sum_n op_cmfb_417_out_p op_cmfb_417_out_n
print op_cmfb_21k_sum_p op_cmfb_21k_sum_n op_cmfb_21k_out_p op_cmfb_21k_out_n
print op_vtoi_fb op_buf_fb op_buf_in op_buf_out_p op_buf_out_n
ac dec 20 1 1G
wrdata amp_417_v.dat  v(xamp_417.ota_p)-v(xamp_417.ota_n) v(xamp_417.outp)-v(xamp_417.outn)
wrdata amp_21k_v.dat  v(xamp_21k.ota_p)-v(xamp_21k.ota_n) v(xamp_21k.outp)-v(xamp_21k.outn)
wrdata cmfb_417_v.dat v(xcmfb_417.cmfb) v(xcmfb_417.ota_cm)
wrdata cmfb_21k_v.dat v(xcmfb_21k.cmfb) v(xcmfb_21k.ota_cm)
wrdata vtoi_v.dat v(gate_x_v) v(gate_y_v)
wrdata buf_p_v.dat v(out_p_b) v(inn_p_b)
wrdata buf_n_v.dat v(out_n_b) v(inn_n_b)

* current injection
alterparam vac=0
alterparam iac=1
reset
op
let op2_vdd                = v(vdd)
let op2_amp_417_sum_p      = v(xamp_417.sum_p)
let op2_amp_417_sum_n      = v(xamp_417.sum_n)
let op2_amp_417_out_p      = v(xamp_417.outp)
let op2_amp_417_out_n      = v(xamp_417.outn)
let op2_amp_21k_sum_p      = v(xamp_21k.sum_p)
let op2_amp_21k_sum_n      = v(xamp_21k.sum_n)
let op2_amp_21k_out_p      = v(xamp_21k.outp)
let op2_amp_21k_out_n      = v(xamp_21k.outn)
let op2_cmfb_417_sum_p     = v(xcmfb_417.sum_p)
let op2_cmfb_417_sum_n     = v(xcmfb_417.sum_n)
let op2_cmfb_417_out_p     = v(xcmfb_417.outp)
let op2_cmfb_417_out_n     = v(xcmfb_417.outn)
let op2_cmfb_21k_sum_p     = v(xcmfb_21k.sum_p)
let op2_cmfb_21k_sum_n     = v(xcmfb_21k.sum_n)
let op2_cmfb_21k_out_p     = v(xcmfb_21k.outp)
let op2_cmfb_21k_out_n     = v(xcmfb_21k.outn)
let op2_vtoi_fb            = v(fb_v)
let op2_buf_fb             = v(fb_b)
let op2_buf_in             = v(mid)
let op2_buf_out_p          = v(out_p_b)
let op2_buf_out_n          = v(out_n_b)
print op2_vdd
print op2_amp_417_sum_p op2_amp_417_sum_n op2_amp_417_out_p op2_amp_417_out_n
print op2_amp_21k_sum_p op2_amp_21k_sum_n op2_amp_21k_out_p op2_amp_21k_out_n
print op2_cmfb_417_sum_p op2_cmfb_417_sum_n op2_cmfb_417_out_p op2_cmfb_417_out_n
print op2_cmfb_21k_sum_p op2_cmfb_21k_sum_n op2_cmfb_21k_out_p op2_cmfb_21k_out_n
print op2_vtoi_fb op2_buf_fb op2_buf_in op2_buf_out_p op2_buf_out_n
ac dec 20 1 1G
wrdata amp_417_i.dat  (i(v.xamp_417.vinj_p)-i(v.xamp_417.vinj_n))/2
wrdata amp_21k_i.dat  (i(v.xamp_21k.vinj_p)-i(v.xamp_21k.vinj_n))/2
wrdata cmfb_417_i.dat i(v.xcmfb_417.vinj)
wrdata cmfb_21k_i.dat i(v.xcmfb_21k.vinj)
wrdata vtoi_i.dat i(vinj_v)
wrdata buf_p_i.dat i(vinj_bp)
wrdata buf_n_i.dat i(vinj_bn)
.endc
.end
