gleanfront amplifier transfer at several output levels

* ==============================================================================
* model_amp.sp  amplifier transfer at several output levels
* ==============================================================================
.include ../circuits/amp.spice

* ------------------------------------------------------------------------------
* Amplifier and its loads
* ------------------------------------------------------------------------------
* The demodulator is held open, so the amplifier drives its switches and
* wires as in the channel while the buffer stays still.
Xbias   vdd 0 vref ib_exc ib_amp ib_buf                 bias
Xamp    vdd 0 ib_amp rst_amp es_p es_n outp outn        amp
Xdemod  vdd 0 vddd outp outn dem blk dmp dmn            demod
Xbuf    vdd 0 ib_buf dmp dmn out_p out_n                buf
Cw_exc  ib_exc  0      50f
Cw_outp outp    0      30f
Cw_outn outn    0      30f
Cadc_p  out_p   0      5p
Cadc_n  out_n   0      5p

* ------------------------------------------------------------------------------
* Sense electrodes
* ------------------------------------------------------------------------------
* The solution voltage reaches the amplifier through the bench cell's inner
* double layers and pads, so their division with Cs is part of the curve.
Rsol_p  sol_p_in sol_p 1k      noisy=0
Cdl_p   es_p    sol_p  20n
Rct_p   es_p    sol_p  5Meg    noisy=0
Cpad_p  es_p    0      5p
Rsol_n  sol_n_in sol_n 1k      noisy=0
Cdl_n   es_n    sol_n  20n
Rct_n   es_n    sol_n  5Meg    noisy=0
Cpad_n  es_n    0      5p

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* The reset opens at 150 us with no signal, as at the start of a burst. Each
* level then holds for 20 us and is read over its last 4 us.
.include model_supplies.spice
Vrst    rst_in  0      pwl 0 0 1u 0 11u {vdd} 150u {vdd} 150.01u 0
Rrst    rst_in  rst_amp 2k
Vdem    dem     0      0
Vblk    blk_in  0      pwl 0 0 21u 0 31u {vddd}
Rblk    blk_in  blk    2k
Vsol_p  sol_p_in 0 pwl 0u 1 160u 1 160.5u 1 180u 1 180.5u 1.0125 200u 1.0125
+ 200.5u 0.9875 220u 0.9875 220.5u 1.025 240u 1.025 240.5u 0.975 260u 0.975
+ 260.5u 1.05 280u 1.05 280.5u 0.95 300u 0.95 300.5u 1.075 320u 1.075
+ 320.5u 0.925 340u 0.925 340.5u 1.1 360u 1.1 360.5u 0.9 380u 0.9 380.5u 1.125
+ 400u 1.125 400.5u 0.875 420u 0.875
Vsol_n  sol_n_in 0 pwl 0u 1 160u 1 160.5u 1 180u 1 180.5u 0.9875 200u 0.9875
+ 200.5u 1.0125 220u 1.0125 220.5u 0.975 240u 0.975 240.5u 1.025 260u 1.025
+ 260.5u 0.95 280u 0.95 280.5u 1.05 300u 1.05 300.5u 0.925 320u 0.925
+ 320.5u 1.075 340u 1.075 340.5u 0.9 360u 0.9 360.5u 1.1 380u 1.1 380.5u 0.875
+ 400u 0.875 400.5u 1.125 420u 1.125
Bsense  sense   0      v = v(sol_p) - v(sol_n)
Boutput output  0      v = v(outp) - v(outn)

.control
save sense output
* Gear integration, as in model_exc.sp, where trapezoidal integration
* stopped in the supply ramp at ss_cold and ff_hot.
option method=gear
tran 0.5u 420u 0 0.5u uic
meas tran amp_in_1  avg v(sense) from=176u to=180u
meas tran amp_out_1 avg v(output) from=176u to=180u
meas tran amp_in_2  avg v(sense) from=196u to=200u
meas tran amp_out_2 avg v(output) from=196u to=200u
meas tran amp_in_3  avg v(sense) from=216u to=220u
meas tran amp_out_3 avg v(output) from=216u to=220u
meas tran amp_in_4  avg v(sense) from=236u to=240u
meas tran amp_out_4 avg v(output) from=236u to=240u
meas tran amp_in_5  avg v(sense) from=256u to=260u
meas tran amp_out_5 avg v(output) from=256u to=260u
meas tran amp_in_6  avg v(sense) from=276u to=280u
meas tran amp_out_6 avg v(output) from=276u to=280u
meas tran amp_in_7  avg v(sense) from=296u to=300u
meas tran amp_out_7 avg v(output) from=296u to=300u
meas tran amp_in_8  avg v(sense) from=316u to=320u
meas tran amp_out_8 avg v(output) from=316u to=320u
meas tran amp_in_9  avg v(sense) from=336u to=340u
meas tran amp_out_9 avg v(output) from=336u to=340u
meas tran amp_in_10  avg v(sense) from=356u to=360u
meas tran amp_out_10 avg v(output) from=356u to=360u
meas tran amp_in_11  avg v(sense) from=376u to=380u
meas tran amp_out_11 avg v(output) from=376u to=380u
meas tran amp_in_12  avg v(sense) from=396u to=400u
meas tran amp_out_12 avg v(output) from=396u to=400u
meas tran amp_in_13  avg v(sense) from=416u to=420u
meas tran amp_out_13 avg v(output) from=416u to=420u
.endc
.end
