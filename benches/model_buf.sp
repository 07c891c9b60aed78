gleanfront buffer transfer and low-pass

* ==============================================================================
* model_buf.sp  buffer transfer and low-pass
* ==============================================================================

* ------------------------------------------------------------------------------
* Buffer under test
* ------------------------------------------------------------------------------
* The demodulator tracks straight through, so the buffer sees it as its
* source. hold is the differential voltage on the filter capacitors.
.subckt model_buf_point vdd vddd vref on in_p in_n output
Xbias   vdd 0 vref ib_exc ib_amp ib_buf                 bias
Xdemod  vdd 0 vddd amp_p amp_n dem blk dmp dmn          demod
Xbuf    vdd 0 ib_buf dmp dmn out_p out_n                buf
Ramp_p  in_p    amp_p  1k
Ramp_n  in_n    amp_n  1k
Rdem    on      dem    2k
Bblk    blk_in  0      v = {vddd} - v(on)
Rblk    blk_in  blk    2k
Cw_exc  ib_exc  0      50f
Cw_amp  ib_amp  0      50f
Cadc_p  out_p   0      5p
Cadc_n  out_n   0      5p
Bhold   hold    0      v = v(xbuf.hold_p) - v(xbuf.hold_n)
Boutput output  0      v = v(out_p) - v(out_n)
.ends model_buf_point

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* The demodulator starts tracking at 50 us, so every point has more than ten
* filter time constants to settle before it is read at 780 us to 800 us.
.include model_supplies.spice
Von     on      0      pwl 0 0 50u 0 50.01u {vddd}

* ------------------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------------------
X1      vdd vddd vref on in_p_1 in_n_1 out_1 model_buf_point
Vin_p1  in_p_1 0      {vdd/2 + -0.1}
Vin_n1  in_n_1 0      {vdd/2 - -0.1}
X2      vdd vddd vref on in_p_2 in_n_2 out_2 model_buf_point
Vin_p2  in_p_2 0      {vdd/2 + 0}
Vin_n2  in_n_2 0      {vdd/2 - 0}
X3      vdd vddd vref on in_p_3 in_n_3 out_3 model_buf_point
Vin_p3  in_p_3 0      {vdd/2 + 0.1}
Vin_n3  in_n_3 0      {vdd/2 - 0.1}
X4      vdd vddd vref on in_p_4 in_n_4 out_4 model_buf_point
Vin_p4  in_p_4 0      {vdd/2 + 0.25}
Vin_n4  in_n_4 0      {vdd/2 - 0.25}
X5      vdd vddd vref on in_p_5 in_n_5 out_5 model_buf_point
Vin_p5  in_p_5 0      {vdd/2 + 0.4}
Vin_n5  in_n_5 0      {vdd/2 - 0.4}
X6      vdd vddd vref on in_p_6 in_n_6 out_6 model_buf_point
Vin_p6  in_p_6 0      {vdd/2 + 0.55}
Vin_n6  in_n_6 0      {vdd/2 - 0.55}
X7      vdd vddd vref on in_p_7 in_n_7 out_7 model_buf_point
Vin_p7  in_p_7 0      {vdd/2 + 0.7}
Vin_n7  in_n_7 0      {vdd/2 - 0.7}
X8      vdd vddd vref on in_p_8 in_n_8 out_8 model_buf_point
Vin_p8  in_p_8 0      {vdd/2 + 0.85}
Vin_n8  in_n_8 0      {vdd/2 - 0.85}
X9      vdd vddd vref on in_p_9 in_n_9 out_9 model_buf_point
Vin_p9  in_p_9 0      {vdd/2 + 1}
Vin_n9  in_n_9 0      {vdd/2 - 1}

* ------------------------------------------------------------------------------
* Step for the low-pass
* ------------------------------------------------------------------------------
* 1 V differential from 300 us, read from the filter capacitors.
Xstep   vdd vddd vref on step_p step_n step_out model_buf_point
Vstep_p step_p  0      pwl 0 {vdd/2} 300u {vdd/2} 300.5u {vdd/2 + 0.5}
Vstep_n step_n  0      pwl 0 {vdd/2} 300u {vdd/2} 300.5u {vdd/2 - 0.5}

.control
save x1.hold out_1 x2.hold out_2 x3.hold out_3 x4.hold out_4 x5.hold out_5 x6.hold out_6 x7.hold out_7 x8.hold out_8 x9.hold out_9 xstep.hold
* Gear integration, as in model_exc.sp, where trapezoidal integration
* stopped in the supply ramp at ss_cold and ff_hot.
option method=gear
tran 0.5u 800u 0 0.5u uic
meas tran buf_in_1  avg v(x1.hold) from=780u to=800u
meas tran buf_out_1 avg v(out_1) from=780u to=800u
meas tran buf_in_2  avg v(x2.hold) from=780u to=800u
meas tran buf_out_2 avg v(out_2) from=780u to=800u
meas tran buf_in_3  avg v(x3.hold) from=780u to=800u
meas tran buf_out_3 avg v(out_3) from=780u to=800u
meas tran buf_in_4  avg v(x4.hold) from=780u to=800u
meas tran buf_out_4 avg v(out_4) from=780u to=800u
meas tran buf_in_5  avg v(x5.hold) from=780u to=800u
meas tran buf_out_5 avg v(out_5) from=780u to=800u
meas tran buf_in_6  avg v(x6.hold) from=780u to=800u
meas tran buf_out_6 avg v(out_6) from=780u to=800u
meas tran buf_in_7  avg v(x7.hold) from=780u to=800u
meas tran buf_out_7 avg v(out_7) from=780u to=800u
meas tran buf_in_8  avg v(x8.hold) from=780u to=800u
meas tran buf_out_8 avg v(out_8) from=780u to=800u
meas tran buf_in_9  avg v(x9.hold) from=780u to=800u
meas tran buf_out_9 avg v(out_9) from=780u to=800u
meas tran buf_step_end avg v(xstep.hold) from=790u to=800u
linearize xstep.hold
wrdata buf_step.dat v(xstep.hold)
.endc
.end
