gleanfront channel at 417 ohm, 5 kohm and 21.3 kohm

.include ../circuits/gleanfront.spice
.include cell.spice
.include logic.spice
.include drivers.spice
.include channel.spice
.include supplies.spice

* Every figure is taken over the second whole period. At 21.3 kohm and tt the
* output averaged over the second, third and fourth periods agreed within
* 0.4 uV, so longer runs add nothing but time.
Xlow    d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk out_low_p  out_low_n  gf_channel rseg=417   rin=417
Xmid    d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk out_mid_p  out_mid_n  gf_channel rseg=5000  rin=5000
Xfull   d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk out_full_p out_full_n gf_channel rseg=21300 rin=21300

.control
save out_low_p out_low_n out_mid_p out_mid_n out_full_p out_full_n
+ v.xlow.vvdd#branch v.xmid.vvdd#branch v.xfull.vvdd#branch
+ xlow.xdut.xexc.src xmid.xdut.xexc.src xfull.xdut.xexc.src
+ xfull.xdut.outp xfull.xdut.outn xfull.xdut.dmp xfull.xdut.dmn
+ xlow.ea_p xlow.ea_n xlow.xdut.xexc.dummy xmid.ea_p xmid.ea_n xmid.xdut.xexc.dummy xfull.ea_p xfull.ea_n xfull.xdut.xexc.dummy
tran 0.5u 2.21m 0 0.5u uic
let vo_417_diff = v(out_low_p) - v(out_low_n)
meas tran vo_417 avg vo_417_diff from=1.20903125m to=2.20903125m
let vo_5k_diff = v(out_mid_p) - v(out_mid_n)
meas tran vo_5k avg vo_5k_diff from=1.20903125m to=2.20903125m
let vo_21k_diff = v(out_full_p) - v(out_full_n)
meas tran vo_21k avg vo_21k_diff from=1.20903125m to=2.20903125m
meas tran idd_417 avg v.xlow.vvdd#branch from=1.20903125m to=2.20903125m
meas tran idd_5k avg v.xmid.vvdd#branch from=1.20903125m to=2.20903125m
meas tran idd_21k avg v.xfull.vvdd#branch from=1.20903125m to=2.20903125m
meas tran src_417 max xlow.xdut.xexc.src from=205u to=2.20903125m
meas tran src_5k max xmid.xdut.xexc.src from=205u to=2.20903125m
meas tran src_21k max xfull.xdut.xexc.src from=205u to=2.20903125m

* highest driven terminal and dummy node
let drv_417_v = (v(xlow.ea_p) + v(xlow.ea_n) + abs(v(xlow.ea_p) - v(xlow.ea_n))) / 2
meas tran drv_417 max drv_417_v from=205u to=2.20903125m
meas tran dum_417 max xlow.xdut.xexc.dummy from=205u to=2.20903125m
let drv_5k_v = (v(xmid.ea_p) + v(xmid.ea_n) + abs(v(xmid.ea_p) - v(xmid.ea_n))) / 2
meas tran drv_5k max drv_5k_v from=205u to=2.20903125m
meas tran dum_5k max xmid.xdut.xexc.dummy from=205u to=2.20903125m
let drv_21k_v = (v(xfull.ea_p) + v(xfull.ea_n) + abs(v(xfull.ea_p) - v(xfull.ea_n))) / 2
meas tran drv_21k max drv_21k_v from=205u to=2.20903125m
meas tran dum_21k max xfull.xdut.xexc.dummy from=205u to=2.20903125m

* one period at full scale for the datasheet plot
let amp_full = v(xfull.xdut.outp) - v(xfull.xdut.outn)
let demod_full = v(xfull.xdut.dmp) - v(xfull.xdut.dmn)
wrdata chan_period.dat amp_full demod_full vo_21k_diff
.endc
.end
