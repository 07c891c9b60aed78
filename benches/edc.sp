gleanfront output shift under electrode DC

.include ../circuits/gleanfront.spice
.include cell.spice
.include logic.spice
.include channel.spice
.include supplies.spice

* ------------------------------------------------------------------------------
* Channels
* ------------------------------------------------------------------------------
* Each resistance runs without electrode DC and with +-200 mV on each pair.
X417_0     d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk o_417_0_p o_417_0_n gf_channel rseg=417 rin=417
X417_eap   d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk o_417_eap_p o_417_eap_n gf_channel rseg=417 rin=417 dc_ea_p=0.2
X417_ean   d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk o_417_ean_p o_417_ean_n gf_channel rseg=417 rin=417 dc_ea_p=-0.2
X417_esp   d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk o_417_esp_p o_417_esp_n gf_channel rseg=417 rin=417 dc_es_p=0.2
X417_esn   d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk o_417_esn_p o_417_esn_n gf_channel rseg=417 rin=417 dc_es_p=-0.2
X21k_0     d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk o_21k_0_p o_21k_0_n gf_channel rseg=21300 rin=21300
X21k_eap   d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk o_21k_eap_p o_21k_eap_n gf_channel rseg=21300 rin=21300 dc_ea_p=0.2
X21k_ean   d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk o_21k_ean_p o_21k_ean_n gf_channel rseg=21300 rin=21300 dc_ea_p=-0.2
X21k_esp   d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk o_21k_esp_p o_21k_esp_n gf_channel rseg=21300 rin=21300 dc_es_p=0.2
X21k_esn   d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk o_21k_esn_p o_21k_esn_n gf_channel rseg=21300 rin=21300 dc_es_p=-0.2

.control
save o_417_0_p o_417_0_n o_417_eap_p o_417_eap_n o_417_ean_p o_417_ean_n o_417_esp_p o_417_esp_n o_417_esn_p o_417_esn_n
+ o_21k_0_p o_21k_0_n o_21k_eap_p o_21k_eap_n o_21k_ean_p o_21k_ean_n o_21k_esp_p o_21k_esp_n o_21k_esn_p o_21k_esn_n
+ x417_0.ea_p x417_0.ea_n x417_0.xdut.xexc.dummy x417_eap.ea_p x417_eap.ea_n x417_eap.xdut.xexc.dummy x417_ean.ea_p x417_ean.ea_n x417_ean.xdut.xexc.dummy x417_esp.ea_p x417_esp.ea_n x417_esp.xdut.xexc.dummy x417_esn.ea_p x417_esn.ea_n x417_esn.xdut.xexc.dummy x21k_0.ea_p x21k_0.ea_n x21k_0.xdut.xexc.dummy x21k_eap.ea_p x21k_eap.ea_n x21k_eap.xdut.xexc.dummy x21k_ean.ea_p x21k_ean.ea_n x21k_ean.xdut.xexc.dummy x21k_esp.ea_p x21k_esp.ea_n x21k_esp.xdut.xexc.dummy x21k_esn.ea_p x21k_esn.ea_n x21k_esn.xdut.xexc.dummy
tran 0.5u 4.21m 0 0.5u uic
let vo_417_0_diff = v(o_417_0_p) - v(o_417_0_n)
meas tran vo_417_0 avg vo_417_0_diff from=2.20903125m to=4.20903125m
let vo_417_eap_diff = v(o_417_eap_p) - v(o_417_eap_n)
meas tran vo_417_eap avg vo_417_eap_diff from=2.20903125m to=4.20903125m
let vo_417_ean_diff = v(o_417_ean_p) - v(o_417_ean_n)
meas tran vo_417_ean avg vo_417_ean_diff from=2.20903125m to=4.20903125m
let vo_417_esp_diff = v(o_417_esp_p) - v(o_417_esp_n)
meas tran vo_417_esp avg vo_417_esp_diff from=2.20903125m to=4.20903125m
let vo_417_esn_diff = v(o_417_esn_p) - v(o_417_esn_n)
meas tran vo_417_esn avg vo_417_esn_diff from=2.20903125m to=4.20903125m
let vo_21k_0_diff = v(o_21k_0_p) - v(o_21k_0_n)
meas tran vo_21k_0 avg vo_21k_0_diff from=2.20903125m to=4.20903125m
let vo_21k_eap_diff = v(o_21k_eap_p) - v(o_21k_eap_n)
meas tran vo_21k_eap avg vo_21k_eap_diff from=2.20903125m to=4.20903125m
let vo_21k_ean_diff = v(o_21k_ean_p) - v(o_21k_ean_n)
meas tran vo_21k_ean avg vo_21k_ean_diff from=2.20903125m to=4.20903125m
let vo_21k_esp_diff = v(o_21k_esp_p) - v(o_21k_esp_n)
meas tran vo_21k_esp avg vo_21k_esp_diff from=2.20903125m to=4.20903125m
let vo_21k_esn_diff = v(o_21k_esn_p) - v(o_21k_esn_n)
meas tran vo_21k_esn avg vo_21k_esn_diff from=2.20903125m to=4.20903125m

* highest driven terminal and dummy node
let drv_417_0_v = (v(x417_0.ea_p) + v(x417_0.ea_n) + abs(v(x417_0.ea_p) - v(x417_0.ea_n))) / 2
meas tran drv_417_0 max drv_417_0_v from=205u to=4.20903125m
meas tran dum_417_0 max x417_0.xdut.xexc.dummy from=205u to=4.20903125m
let drv_417_eap_v = (v(x417_eap.ea_p) + v(x417_eap.ea_n) + abs(v(x417_eap.ea_p) - v(x417_eap.ea_n))) / 2
meas tran drv_417_eap max drv_417_eap_v from=205u to=4.20903125m
meas tran dum_417_eap max x417_eap.xdut.xexc.dummy from=205u to=4.20903125m
let drv_417_ean_v = (v(x417_ean.ea_p) + v(x417_ean.ea_n) + abs(v(x417_ean.ea_p) - v(x417_ean.ea_n))) / 2
meas tran drv_417_ean max drv_417_ean_v from=205u to=4.20903125m
meas tran dum_417_ean max x417_ean.xdut.xexc.dummy from=205u to=4.20903125m
let drv_417_esp_v = (v(x417_esp.ea_p) + v(x417_esp.ea_n) + abs(v(x417_esp.ea_p) - v(x417_esp.ea_n))) / 2
meas tran drv_417_esp max drv_417_esp_v from=205u to=4.20903125m
meas tran dum_417_esp max x417_esp.xdut.xexc.dummy from=205u to=4.20903125m
let drv_417_esn_v = (v(x417_esn.ea_p) + v(x417_esn.ea_n) + abs(v(x417_esn.ea_p) - v(x417_esn.ea_n))) / 2
meas tran drv_417_esn max drv_417_esn_v from=205u to=4.20903125m
meas tran dum_417_esn max x417_esn.xdut.xexc.dummy from=205u to=4.20903125m
let drv_21k_0_v = (v(x21k_0.ea_p) + v(x21k_0.ea_n) + abs(v(x21k_0.ea_p) - v(x21k_0.ea_n))) / 2
meas tran drv_21k_0 max drv_21k_0_v from=205u to=4.20903125m
meas tran dum_21k_0 max x21k_0.xdut.xexc.dummy from=205u to=4.20903125m
let drv_21k_eap_v = (v(x21k_eap.ea_p) + v(x21k_eap.ea_n) + abs(v(x21k_eap.ea_p) - v(x21k_eap.ea_n))) / 2
meas tran drv_21k_eap max drv_21k_eap_v from=205u to=4.20903125m
meas tran dum_21k_eap max x21k_eap.xdut.xexc.dummy from=205u to=4.20903125m
let drv_21k_ean_v = (v(x21k_ean.ea_p) + v(x21k_ean.ea_n) + abs(v(x21k_ean.ea_p) - v(x21k_ean.ea_n))) / 2
meas tran drv_21k_ean max drv_21k_ean_v from=205u to=4.20903125m
meas tran dum_21k_ean max x21k_ean.xdut.xexc.dummy from=205u to=4.20903125m
let drv_21k_esp_v = (v(x21k_esp.ea_p) + v(x21k_esp.ea_n) + abs(v(x21k_esp.ea_p) - v(x21k_esp.ea_n))) / 2
meas tran drv_21k_esp max drv_21k_esp_v from=205u to=4.20903125m
meas tran dum_21k_esp max x21k_esp.xdut.xexc.dummy from=205u to=4.20903125m
let drv_21k_esn_v = (v(x21k_esn.ea_p) + v(x21k_esn.ea_n) + abs(v(x21k_esn.ea_p) - v(x21k_esn.ea_n))) / 2
meas tran drv_21k_esn max drv_21k_esn_v from=205u to=4.20903125m
meas tran dum_21k_esn max x21k_esn.xdut.xexc.dummy from=205u to=4.20903125m
.endc
.end
