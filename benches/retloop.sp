gleanfront return loop gain with the amplifier reset closed and open

.include ../circuits/amp.spice
.include cell.spice

* The operating point of each AC run is kept as its own plot (op1, op2), so
* the voltages that prove it are read from the run itself.
.option keepopinfo

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* Tracking is taken in the dead time (dummy closed, ea_n low side, reset open),
* because with a bridge phase held at DC the outer double layers would carry
* the excitation as DC. Rest is the idle state (ea_p low side, reset closed).
* The loop is broken at the return amplifier's inputs, x (cell and amplifier
* side) to y (exc side), and driven in common mode. The amplifier senses the
* sum of its inputs, and the two sides carry unequal shares of the loop, so
* both sides are written and the margin is taken from their sums.
*
* The transient operating point starts every node at zero and holds every
* time function at its value at time zero. The supplies are therefore ramped
* by a 10 us bench RC ahead of a follower, which leaves them exact at DC, and
* the high logic level follows vddd.
Vvdd_set   vdd_set     0           {vdd}
Rvdd_set   vdd_set     vdd_ramp    10k
Cvdd_set   vdd_ramp    0           1n
Evdd       vdd         0           vdd_ramp    0   1
Vvddd_set  vddd_set    0           {vddd}
Rvddd_set  vddd_set    vddd_ramp   10k
Cvddd_set  vddd_ramp   0           1n
Evddd      vddd        0           vddd_ramp   0   1
Vref_set   vref_set    0           1.2
Rref_set   vref_set    vref_ramp   10k
Cref_set   vref_ramp   0           1n
Eref       vref_in     0           vref_ramp   0   1
Rref       vref_in     vref        10k
Vlow       low         0           0
Ehigh      high        0           vddd        0   1

* Reset released after the amplifier has settled
* rest of the tracking loops is a smooth step from vddd to zero, timed by a
* 300 us RC that crosses half its supply at 208 us. The amplifier bias takes
* about 200 us to settle at tt, and a reset released before then leaves the
* summing nodes away from the output common mode. At DC rest is zero.
Vtimer     timer_set   0           1
Rtimer     timer_set   timer       1Meg
Ctimer     timer       0           300p
Brel       rest_rel    0           v = v(vddd) * 0.5 * (1 - tanh((v(timer) - 0.5) / 0.02))

.param vac=1
.param iac=0

* ------------------------------------------------------------------------------
* One loop
* ------------------------------------------------------------------------------
.subckt gf_return_loop vdd vddd vref pol rest x_p x_n y_p y_n
+ rseg=417 rin=417
Xbias   vdd 0 vref ib_exc ib_amp ib_buf                                      bias
Xexc    vdd 0 vddd vref ib_exc low low high pol rest y_p y_n ea_p ea_n rst_amp exc
Xamp    vdd 0 ib_amp rst_amp x_p x_n outp outn                               amp
Xcell   ea_p ea_n x_p x_n 0 gf_cell rseg={rseg} rin={rin}
Xload   ib_buf ib_buf vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Vlow    low  0 0
Ehigh   high 0 vddd 0 1
Vinj_p  y_p  x_p dc 0 ac {vac}
Vinj_n  y_n  x_n dc 0 ac {vac}
Iinj_p  0    x_p dc 0 ac {iac}
Iinj_n  0    x_n dc 0 ac {iac}
Cw_outp outp 0 30f
Cw_outn outn 0 30f
.ends gf_return_loop

X417_track  vdd vddd vref high rest_rel x417t_p x417t_n y417t_p y417t_n gf_return_loop rseg=417   rin=417
X417_rest   vdd vddd vref low  high     x417r_p x417r_n y417r_p y417r_n gf_return_loop rseg=417   rin=417
X21k_track  vdd vddd vref high rest_rel x21kt_p x21kt_n y21kt_p y21kt_n gf_return_loop rseg=21300 rin=21300
X21k_rest   vdd vddd vref low  high     x21kr_p x21kr_n y21kr_p y21kr_n gf_return_loop rseg=21300 rin=21300

.control
set num_threads=1
option method=gear

* Operating point
* Plain, gmin and source stepping fail on the pseudo-resistors, so each AC
* run finds its point by 300 us of transient from zero. Gear, because the
* trapezoidal rule rings on the picosecond gate and bulk networks of the
* PSP models. A failed point silently becomes a transient one, so every run
* prints the voltages that show it is the intended one. reset brings back
* plain, gmin and source stepping, so optran is given again after it. Its
* steps are 0.1 us, because with 0.2 us to 0.3 us one of the two points
* failed at ss_cold with a time step too small.
optran 0 0 0 0.1u 300u 0

* Voltage injection
ac dec 20 1 1G
wrdata ret_417_track_v.dat v(x417t_p) v(y417t_p) v(x417t_n) v(y417t_n)
wrdata ret_417_rest_v.dat  v(x417r_p) v(y417r_p) v(x417r_n) v(y417r_n)
wrdata ret_21k_track_v.dat v(x21kt_p) v(y21kt_p) v(x21kt_n) v(y21kt_n)
wrdata ret_21k_rest_v.dat  v(x21kr_p) v(y21kr_p) v(x21kr_n) v(y21kr_n)
setplot op1
let op_vdd           = v(vdd)
let op_vsol          = v(x417_track.xexc.vsol)
let op_ret_417_track = v(x417_track.xexc.ret)
let op_ret_417_rest  = v(x417_rest.xexc.ret)
let op_ret_21k_track = v(x21k_track.xexc.ret)
let op_ret_21k_rest  = v(x21k_rest.xexc.ret)
let op_sol_417_track = (v(x417t_p) + v(x417t_n)) / 2
let op_sol_417_rest  = (v(x417r_p) + v(x417r_n)) / 2
let op_sol_21k_track = (v(x21kt_p) + v(x21kt_n)) / 2
let op_sol_21k_rest  = (v(x21kr_p) + v(x21kr_n)) / 2
let op_sum_417_track = (v(x417_track.xamp.inp) + v(x417_track.xamp.inn)) / 2
let op_sum_417_rest  = (v(x417_rest.xamp.inp) + v(x417_rest.xamp.inn)) / 2
let op_sum_21k_track = (v(x21k_track.xamp.inp) + v(x21k_track.xamp.inn)) / 2
let op_sum_21k_rest  = (v(x21k_rest.xamp.inp) + v(x21k_rest.xamp.inn)) / 2
let op_rst_417_track = v(x417_track.rst_amp)
let op_rst_417_rest  = v(x417_rest.rst_amp)
let op_rst_21k_track = v(x21k_track.rst_amp)
let op_rst_21k_rest  = v(x21k_rest.rst_amp)
print op_vdd op_vsol op_ret_417_track op_ret_417_rest op_ret_21k_track op_ret_21k_rest
print op_sol_417_track op_sol_417_rest op_sol_21k_track op_sol_21k_rest
print op_sum_417_track op_sum_417_rest op_sum_21k_track op_sum_21k_rest
print op_rst_417_track op_rst_417_rest op_rst_21k_track op_rst_21k_rest

* Current injection
alterparam vac=0
alterparam iac=1
reset
optran 0 0 0 0.1u 300u 0
ac dec 20 1 1G
wrdata ret_417_track_i.dat i(v.x417_track.vinj_p) i(v.x417_track.vinj_n)
wrdata ret_417_rest_i.dat  i(v.x417_rest.vinj_p) i(v.x417_rest.vinj_n)
wrdata ret_21k_track_i.dat i(v.x21k_track.vinj_p) i(v.x21k_track.vinj_n)
wrdata ret_21k_rest_i.dat  i(v.x21k_rest.vinj_p) i(v.x21k_rest.vinj_n)
setplot op2
let op2_vdd           = v(vdd)
let op2_vsol          = v(x417_track.xexc.vsol)
let op2_ret_417_track = v(x417_track.xexc.ret)
let op2_ret_417_rest  = v(x417_rest.xexc.ret)
let op2_ret_21k_track = v(x21k_track.xexc.ret)
let op2_ret_21k_rest  = v(x21k_rest.xexc.ret)
let op2_sol_417_track = (v(x417t_p) + v(x417t_n)) / 2
let op2_sol_417_rest  = (v(x417r_p) + v(x417r_n)) / 2
let op2_sol_21k_track = (v(x21kt_p) + v(x21kt_n)) / 2
let op2_sol_21k_rest  = (v(x21kr_p) + v(x21kr_n)) / 2
let op2_sum_417_track = (v(x417_track.xamp.inp) + v(x417_track.xamp.inn)) / 2
let op2_sum_417_rest  = (v(x417_rest.xamp.inp) + v(x417_rest.xamp.inn)) / 2
let op2_sum_21k_track = (v(x21k_track.xamp.inp) + v(x21k_track.xamp.inn)) / 2
let op2_sum_21k_rest  = (v(x21k_rest.xamp.inp) + v(x21k_rest.xamp.inn)) / 2
let op2_rst_417_track = v(x417_track.rst_amp)
let op2_rst_417_rest  = v(x417_rest.rst_amp)
let op2_rst_21k_track = v(x21k_track.rst_amp)
let op2_rst_21k_rest  = v(x21k_rest.rst_amp)
print op2_vdd op2_vsol op2_ret_417_track op2_ret_417_rest op2_ret_21k_track op2_ret_21k_rest
print op2_sol_417_track op2_sol_417_rest op2_sol_21k_track op2_sol_21k_rest
print op2_sum_417_track op2_sum_417_rest op2_sum_21k_track op2_sum_21k_rest
print op2_rst_417_track op2_rst_417_rest op2_rst_21k_track op2_rst_21k_rest
.endc
.end
