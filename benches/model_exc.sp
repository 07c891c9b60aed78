gleanfront excitation current against driven terminal voltage

* ==============================================================================
* model_exc.sp  excitation source current against terminal voltage
* ==============================================================================

* ------------------------------------------------------------------------------
* Source under test
* ------------------------------------------------------------------------------
* The ea_p high side and the ea_n low side stay closed, so the source drives
* a plain resistive cell and the return amplifier holds its middle at vsol.
* The outer double layers are left out, because their charge would move the
* terminal through the run. Each cell size gives one point of the curve.
.subckt model_exc_point vdd vddd vref drive_on ea_p i_cell middle rcell=417
Xbias   vdd 0 vref ib_exc ib_amp ib_buf                                  bias
Xexc    vdd 0 vddd vref ib_exc ph_p 0 0 pol 0 es_p es_n drive ea_n rst_amp exc
Rph_p   drive_on ph_p  2k
Rpol    drive_on pol   2k
Vsense  drive   ea_p   0
Bcell   i_cell  0      v = i(Vsense)
Bmiddle middle  0      v = (v(es_p) + v(es_n)) / 2
Rout_p  ea_p    es_p   {rcell}    noisy=0
Rin     es_p    es_n   {rcell}    noisy=0
Rout_n  es_n    ea_n   {rcell}    noisy=0
Cpad_p  ea_p    0      5p
Cpad_n  ea_n    0      5p
Cw_amp  ib_amp  0      50f
Cw_buf  ib_buf  0      50f
.ends model_exc_point

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
.include model_supplies.spice
Von     drive_on 0      pwl 0 0 50u 0 50.01u {vddd}

* ------------------------------------------------------------------------------
* Cell sizes
* ------------------------------------------------------------------------------
X1      vdd vddd vref drive_on ea_1 i_1 mid_1 model_exc_point rcell=100
X2      vdd vddd vref drive_on ea_2 i_2 mid_2 model_exc_point rcell=417
X3      vdd vddd vref drive_on ea_3 i_3 mid_3 model_exc_point rcell=2000
X4      vdd vddd vref drive_on ea_4 i_4 mid_4 model_exc_point rcell=5000
X5      vdd vddd vref drive_on ea_5 i_5 mid_5 model_exc_point rcell=10000
X6      vdd vddd vref drive_on ea_6 i_6 mid_6 model_exc_point rcell=15000
X7      vdd vddd vref drive_on ea_7 i_7 mid_7 model_exc_point rcell=21300
X8      vdd vddd vref drive_on ea_8 i_8 mid_8 model_exc_point rcell=30000
X9      vdd vddd vref drive_on ea_9 i_9 mid_9 model_exc_point rcell=40000

.control
save ea_1 i_1 mid_1 ea_2 i_2 mid_2 ea_3 i_3 mid_3 ea_4 i_4 mid_4 ea_5 i_5 mid_5 ea_6 i_6 mid_6 ea_7 i_7 mid_7 ea_8 i_8 mid_8 ea_9 i_9 mid_9
* Gear integration, because trapezoidal stopped the supply ramp of the exc
* points at ss_cold and ff_hot with a time step too small.
option method=gear
tran 0.5u 200u 0 0.5u uic
meas tran exc_v_1 avg v(ea_1) from=180u to=200u
meas tran exc_i_1 avg v(i_1)  from=180u to=200u
meas tran exc_mid_1 avg v(mid_1) from=180u to=200u
meas tran exc_v_2 avg v(ea_2) from=180u to=200u
meas tran exc_i_2 avg v(i_2)  from=180u to=200u
meas tran exc_mid_2 avg v(mid_2) from=180u to=200u
meas tran exc_v_3 avg v(ea_3) from=180u to=200u
meas tran exc_i_3 avg v(i_3)  from=180u to=200u
meas tran exc_mid_3 avg v(mid_3) from=180u to=200u
meas tran exc_v_4 avg v(ea_4) from=180u to=200u
meas tran exc_i_4 avg v(i_4)  from=180u to=200u
meas tran exc_mid_4 avg v(mid_4) from=180u to=200u
meas tran exc_v_5 avg v(ea_5) from=180u to=200u
meas tran exc_i_5 avg v(i_5)  from=180u to=200u
meas tran exc_mid_5 avg v(mid_5) from=180u to=200u
meas tran exc_v_6 avg v(ea_6) from=180u to=200u
meas tran exc_i_6 avg v(i_6)  from=180u to=200u
meas tran exc_mid_6 avg v(mid_6) from=180u to=200u
meas tran exc_v_7 avg v(ea_7) from=180u to=200u
meas tran exc_i_7 avg v(i_7)  from=180u to=200u
meas tran exc_mid_7 avg v(mid_7) from=180u to=200u
meas tran exc_v_8 avg v(ea_8) from=180u to=200u
meas tran exc_i_8 avg v(i_8)  from=180u to=200u
meas tran exc_mid_8 avg v(mid_8) from=180u to=200u
meas tran exc_v_9 avg v(ea_9) from=180u to=200u
meas tran exc_i_9 avg v(i_9)  from=180u to=200u
meas tran exc_mid_9 avg v(mid_9) from=180u to=200u
.endc
.end
