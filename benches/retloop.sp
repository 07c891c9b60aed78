gleanfront return loop gain with the amplifier reset closed and open

.include ../circuits/amp.spice
.include cell.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* Tracking is taken in the dead time (dummy closed, ea_n low side, reset open),
* because with a bridge phase held at DC the outer double layers would carry
* the excitation as DC. Rest is the idle state (ea_p low side, reset closed).
* The loop is broken at the return amplifier's inputs, x (cell and amplifier
* side) to y (exc side), and driven in common mode.
Vvdd    vdd      0       {vdd}
Vvddd   vddd     0       {vddd}
Vref    vref_in  0       1.2
Rref    vref_in  vref    10k
Vlow    low      0       0
Vhigh   high     0       {vddd}

* Reset released after the loop has settled
* The transient operating point holds every time function at its value at
* time zero and only ramps the DC values, so the tracking reset is released
* by this RC on rest. rest follows vddd up to about 0.9 V during the 50 us
* ramp, which closes rst_amp and ties each summing node to its output while
* ret settles, crosses the shifter threshold near 100 us, and is below 0.1 V
* at the end of the 300 us run. At DC it is grounded.
Vrel    release  0       0
Rrel    release  rest_rel 1Meg
Crel    vddd     rest_rel 80p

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
Vhigh   high 0 {vddd}
Vinj_p  y_p  x_p dc 0 ac {vac}
Vinj_n  y_n  x_n dc 0 ac {vac}
Iinj_p  0    x_p dc 0 ac {iac}
Iinj_n  0    x_n dc 0 ac {iac}
Cw_outp outp 0 30f
Cw_outn outn 0 30f
.ends gf_return_loop

X417_track  vdd vddd vref high rest_rel x417t_p x417t_n y417t_p y417t_n gf_return_loop rseg=417   rin=417
X417_rest   vdd vddd vref low  high x417r_p x417r_n y417r_p y417r_n gf_return_loop rseg=417   rin=417
X21k_track  vdd vddd vref high rest_rel x21kt_p x21kt_n y21kt_p y21kt_n gf_return_loop rseg=21300 rin=21300
X21k_rest   vdd vddd vref low  high x21kr_p x21kr_n y21kr_p y21kr_n gf_return_loop rseg=21300 rin=21300

.control
set num_threads=1
option method=gear

* Operating point
* Plain, gmin and source stepping fail on the pseudo-resistors, so the point
* is found by 300 us of transient with the supplies ramped over 50 us. A step
* of 1 us or a start at full supply stops it with a time step too small. The
* point is printed first, because a failed one silently becomes a transient one.
optran 0 0 0 0.1u 300u 50u
op
let rest_rel_v      = v(rest_rel)
let ret_417_track_v = v(x417_track.xexc.ret)
let ret_417_rest_v  = v(x417_rest.xexc.ret)
let ret_21k_track_v = v(x21k_track.xexc.ret)
let ret_21k_rest_v  = v(x21k_rest.xexc.ret)
let sol_417_track_v = (v(x417t_p) + v(x417t_n)) / 2
let sol_417_rest_v  = (v(x417r_p) + v(x417r_n)) / 2
let sol_21k_track_v = (v(x21kt_p) + v(x21kt_n)) / 2
let sol_21k_rest_v  = (v(x21kr_p) + v(x21kr_n)) / 2
let vsol_v          = v(x417_track.xexc.vsol)
let sum_417_track_v = (v(x417_track.xamp.inp) + v(x417_track.xamp.inn)) / 2
let sum_417_rest_v  = (v(x417_rest.xamp.inp) + v(x417_rest.xamp.inn)) / 2
let sum_21k_track_v = (v(x21k_track.xamp.inp) + v(x21k_track.xamp.inn)) / 2
let sum_21k_rest_v  = (v(x21k_rest.xamp.inp) + v(x21k_rest.xamp.inn)) / 2
print ret_417_track_v ret_417_rest_v ret_21k_track_v ret_21k_rest_v
print sol_417_track_v sol_417_rest_v sol_21k_track_v sol_21k_rest_v vsol_v
print sum_417_track_v sum_417_rest_v sum_21k_track_v sum_21k_rest_v rest_rel_v

* Voltage and current injection
ac dec 20 1 1G
wrdata ret_417_track_v.dat v(x417t_p) v(y417t_p)
wrdata ret_417_rest_v.dat  v(x417r_p) v(y417r_p)
wrdata ret_21k_track_v.dat v(x21kt_p) v(y21kt_p)
wrdata ret_21k_rest_v.dat  v(x21kr_p) v(y21kr_p)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 1G
wrdata ret_417_track_i.dat i(v.x417_track.vinj_p)
wrdata ret_417_rest_i.dat  i(v.x417_rest.vinj_p)
wrdata ret_21k_track_i.dat i(v.x21k_track.vinj_p)
wrdata ret_21k_rest_i.dat  i(v.x21k_rest.vinj_p)
.endc
.end
