gleanfront net DC cell current under drive-pair DC

.include ../circuits/gleanfront.spice
.include cell.spice
.include logic.spice
.include channel.spice
.include supplies.spice

* ------------------------------------------------------------------------------
* Channels
* ------------------------------------------------------------------------------
* The whole channel is connected, so the amplifier's input capacitance is
* charged through the cell at every edge like the pads. The second period is
* whole, so over it the symmetric excitation cancels and only net DC stays.
X417_pos   d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk o_417_pos_p o_417_pos_n gf_channel rseg=417 rin=417 dc_ea_p=0.2
X417_neg   d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk o_417_neg_p o_417_neg_n gf_channel rseg=417 rin=417 dc_ea_p=-0.2
X21k_pos   d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk o_21k_pos_p o_21k_pos_n gf_channel rseg=21300 rin=21300 dc_ea_p=0.2
X21k_neg   d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk o_21k_neg_p o_21k_neg_n gf_channel rseg=21300 rin=21300 dc_ea_p=-0.2

.control
save v.x417_pos.xcell.vdc_ea_p#branch v.x417_pos.xcell.vdc_ea_n#branch v.x417_neg.xcell.vdc_ea_p#branch v.x417_neg.xcell.vdc_ea_n#branch
+ v.x21k_pos.xcell.vdc_ea_p#branch v.x21k_pos.xcell.vdc_ea_n#branch v.x21k_neg.xcell.vdc_ea_p#branch v.x21k_neg.xcell.vdc_ea_n#branch
+ x417_pos.ea_p x417_pos.ea_n x417_pos.xdut.xexc.dummy x417_neg.ea_p x417_neg.ea_n x417_neg.xdut.xexc.dummy x21k_pos.ea_p x21k_pos.ea_n x21k_pos.xdut.xexc.dummy x21k_neg.ea_p x21k_neg.ea_n x21k_neg.xdut.xexc.dummy
tran 0.5u 2.21m 0 0.5u uic
meas tran idc_417_pos_ea_p avg v.x417_pos.xcell.vdc_ea_p#branch from=1.20903125m to=2.20903125m
meas tran idc_417_pos_ea_n avg v.x417_pos.xcell.vdc_ea_n#branch from=1.20903125m to=2.20903125m
meas tran idc_417_neg_ea_p avg v.x417_neg.xcell.vdc_ea_p#branch from=1.20903125m to=2.20903125m
meas tran idc_417_neg_ea_n avg v.x417_neg.xcell.vdc_ea_n#branch from=1.20903125m to=2.20903125m
meas tran idc_21k_pos_ea_p avg v.x21k_pos.xcell.vdc_ea_p#branch from=1.20903125m to=2.20903125m
meas tran idc_21k_pos_ea_n avg v.x21k_pos.xcell.vdc_ea_n#branch from=1.20903125m to=2.20903125m
meas tran idc_21k_neg_ea_p avg v.x21k_neg.xcell.vdc_ea_p#branch from=1.20903125m to=2.20903125m
meas tran idc_21k_neg_ea_n avg v.x21k_neg.xcell.vdc_ea_n#branch from=1.20903125m to=2.20903125m

* highest driven terminal and dummy node
let drv_417_pos_v = (v(x417_pos.ea_p) + v(x417_pos.ea_n) + abs(v(x417_pos.ea_p) - v(x417_pos.ea_n))) / 2
meas tran drv_417_pos max drv_417_pos_v from=205u to=2.20903125m
meas tran dum_417_pos max x417_pos.xdut.xexc.dummy from=205u to=2.20903125m
let drv_417_neg_v = (v(x417_neg.ea_p) + v(x417_neg.ea_n) + abs(v(x417_neg.ea_p) - v(x417_neg.ea_n))) / 2
meas tran drv_417_neg max drv_417_neg_v from=205u to=2.20903125m
meas tran dum_417_neg max x417_neg.xdut.xexc.dummy from=205u to=2.20903125m
let drv_21k_pos_v = (v(x21k_pos.ea_p) + v(x21k_pos.ea_n) + abs(v(x21k_pos.ea_p) - v(x21k_pos.ea_n))) / 2
meas tran drv_21k_pos max drv_21k_pos_v from=205u to=2.20903125m
meas tran dum_21k_pos max x21k_pos.xdut.xexc.dummy from=205u to=2.20903125m
let drv_21k_neg_v = (v(x21k_neg.ea_p) + v(x21k_neg.ea_n) + abs(v(x21k_neg.ea_p) - v(x21k_neg.ea_n))) / 2
meas tran drv_21k_neg max drv_21k_neg_v from=205u to=2.20903125m
meas tran dum_21k_neg max x21k_neg.xdut.xexc.dummy from=205u to=2.20903125m
.endc
.end
