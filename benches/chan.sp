gleanfront channel at 417 ohm, 5 kohm and 21.3 kohm

.include ../circuits/gleanfront.spice
.include cell.spice
.include logic.spice
.include drivers.spice
.include channel.spice
.include supplies.spice

* Every figure is the mean over the third and fourth periods. The same
* figures over the second period are printed with the suffix _p2 beside them,
* so the two windows can be compared at every corner.
Xlow    d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk out_low_p  out_low_n  gf_channel rseg=417   rin=417
Xmid    d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk out_mid_p  out_mid_n  gf_channel rseg=5000  rin=5000
Xfull   d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk out_full_p out_full_n gf_channel rseg=21300 rin=21300

.control
save out_low_p out_low_n out_mid_p out_mid_n out_full_p out_full_n
+ v.xlow.vvdd#branch v.xmid.vvdd#branch v.xfull.vvdd#branch
+ xlow.xdut.xexc.src xmid.xdut.xexc.src xfull.xdut.xexc.src
+ xfull.xdut.outp xfull.xdut.outn xfull.xdut.dmp xfull.xdut.dmn
+ xlow.ea_p xlow.ea_n xlow.xdut.xexc.dummy xmid.ea_p xmid.ea_n xmid.xdut.xexc.dummy xfull.ea_p xfull.ea_n xfull.xdut.xexc.dummy
+ xfull.vdd xfull.xdut.xexc.gate_hp xfull.xdut.xexc.gate_hn xfull.xdut.xexc.gate_dum
tran 0.5u 4.21m 0 0.5u uic
let vo_417_diff = v(out_low_p) - v(out_low_n)
let vo_5k_diff = v(out_mid_p) - v(out_mid_n)
let vo_21k_diff = v(out_full_p) - v(out_full_n)
let drv_417_v = (v(xlow.ea_p) + v(xlow.ea_n) + abs(v(xlow.ea_p) - v(xlow.ea_n))) / 2
let drv_5k_v = (v(xmid.ea_p) + v(xmid.ea_n) + abs(v(xmid.ea_p) - v(xmid.ea_n))) / 2
let drv_21k_v = (v(xfull.ea_p) + v(xfull.ea_n) + abs(v(xfull.ea_p) - v(xfull.ea_n))) / 2

* third and fourth periods
meas tran vo_417 avg vo_417_diff from=2.20903125m to=4.20903125m
meas tran vo_5k avg vo_5k_diff from=2.20903125m to=4.20903125m
meas tran vo_21k avg vo_21k_diff from=2.20903125m to=4.20903125m
meas tran idd_417 avg v.xlow.vvdd#branch from=2.20903125m to=4.20903125m
meas tran idd_5k avg v.xmid.vvdd#branch from=2.20903125m to=4.20903125m
meas tran idd_21k avg v.xfull.vvdd#branch from=2.20903125m to=4.20903125m

* highest source node, driven terminal and dummy node after reset
meas tran src_417 max xlow.xdut.xexc.src from=205u to=4.20903125m
meas tran src_5k max xmid.xdut.xexc.src from=205u to=4.20903125m
meas tran src_21k max xfull.xdut.xexc.src from=205u to=4.20903125m
meas tran drv_417 max drv_417_v from=205u to=4.20903125m
meas tran drv_5k max drv_5k_v from=205u to=4.20903125m
meas tran drv_21k max drv_21k_v from=205u to=4.20903125m
meas tran dum_417 max xlow.xdut.xexc.dummy from=205u to=4.20903125m
meas tran dum_5k max xmid.xdut.xexc.dummy from=205u to=4.20903125m
meas tran dum_21k max xfull.xdut.xexc.dummy from=205u to=4.20903125m

* second period, for comparison
meas tran vo_417_p2 avg vo_417_diff from=1.20903125m to=2.20903125m
meas tran vo_5k_p2 avg vo_5k_diff from=1.20903125m to=2.20903125m
meas tran vo_21k_p2 avg vo_21k_diff from=1.20903125m to=2.20903125m
meas tran idd_417_p2 avg v.xlow.vvdd#branch from=1.20903125m to=2.20903125m
meas tran idd_5k_p2 avg v.xmid.vvdd#branch from=1.20903125m to=2.20903125m
meas tran idd_21k_p2 avg v.xfull.vvdd#branch from=1.20903125m to=2.20903125m
meas tran src_417_p2 max xlow.xdut.xexc.src from=205u to=2.20903125m
meas tran src_5k_p2 max xmid.xdut.xexc.src from=205u to=2.20903125m
meas tran src_21k_p2 max xfull.xdut.xexc.src from=205u to=2.20903125m
meas tran drv_417_p2 max drv_417_v from=205u to=2.20903125m
meas tran drv_5k_p2 max drv_5k_v from=205u to=2.20903125m
meas tran drv_21k_p2 max drv_21k_v from=205u to=2.20903125m
meas tran dum_417_p2 max xlow.xdut.xexc.dummy from=205u to=2.20903125m
meas tran dum_5k_p2 max xmid.xdut.xexc.dummy from=205u to=2.20903125m
meas tran dum_21k_p2 max xfull.xdut.xexc.dummy from=205u to=2.20903125m

* dummy overlap at the four bridge edges of the third period, 21.3 kohm
* Each gate is taken at half of the channel's vdd. The dummy closes before a
* high side opens (c = 0 and 64) and opens after one has closed (c = 2 and 66).
let hp_half = v(xfull.xdut.xexc.gate_hp) - v(xfull.vdd) / 2
let hn_half = v(xfull.xdut.xexc.gate_hn) - v(xfull.vdd) / 2
let dum_half = v(xfull.xdut.xexc.gate_dum) - v(xfull.vdd) / 2
meas tran dum_on_c0 when dum_half=0 rise=1 td=2.208m
meas tran hn_off_c0 when hn_half=0 fall=1 td=2.208m
meas tran hp_on_c2 when hp_half=0 rise=1 td=2.2235m
meas tran dum_off_c2 when dum_half=0 fall=1 td=2.2235m
meas tran dum_on_c64 when dum_half=0 rise=1 td=2.708m
meas tran hp_off_c64 when hp_half=0 fall=1 td=2.708m
meas tran hn_on_c66 when hn_half=0 rise=1 td=2.7235m
meas tran dum_off_c66 when dum_half=0 fall=1 td=2.7235m
let overlap_c0 = hn_off_c0 - dum_on_c0
let overlap_c2 = dum_off_c2 - hp_on_c2
let overlap_c64 = hp_off_c64 - dum_on_c64
let overlap_c66 = dum_off_c66 - hn_on_c66
print overlap_c0 overlap_c2 overlap_c64 overlap_c66

* one period at full scale for the datasheet plot
let amp_full = v(xfull.xdut.outp) - v(xfull.xdut.outn)
let demod_full = v(xfull.xdut.dmp) - v(xfull.xdut.dmn)
wrdata chan_period.dat amp_full demod_full vo_21k_diff
.endc
.end
