gleanfront output shift under electrode DC

.include ../circuits/gleanfront.spice
.include cell.spice
.include logic.spice
.include drivers.spice
.include channel.spice
.include supplies.spice

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------
* One channel a run. scripts/channel_runs.tcl fills in each case, every
* resistance without electrode DC and with +-200 mV on each pair, because
* ten channels in one transient stopped with a time step too small at the
* first bridge edge where each channel alone ran through.
* The output is the mean over the third and fourth periods, and over the
* second period with the suffix _p2 for comparison.
.param rseg=@rseg@ dc_ea_p=@dc_ea_p@ dc_es_p=@dc_es_p@
Xchan d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk out_p out_n gf_channel
+ rseg={rseg} rin={rseg} dc_ea_p={dc_ea_p} dc_es_p={dc_es_p}

.control
save out_p out_n xchan.ea_p xchan.ea_n xchan.xdut.xexc.dummy
tran 0.5u 4.21m 0 0.5u uic
let vo_diff = v(out_p) - v(out_n)
meas tran vo_@case@ avg vo_diff from=2.20903125m to=4.20903125m
meas tran vo_@case@_p2 avg vo_diff from=1.20903125m to=2.20903125m

* highest driven terminal and dummy node
let drv_v = (v(xchan.ea_p) + v(xchan.ea_n) + abs(v(xchan.ea_p) - v(xchan.ea_n))) / 2
meas tran drv_@case@ max drv_v from=205u to=4.20903125m
meas tran dum_@case@ max xchan.xdut.xexc.dummy from=205u to=4.20903125m
meas tran drv_@case@_p2 max drv_v from=205u to=2.20903125m
meas tran dum_@case@_p2 max xchan.xdut.xexc.dummy from=205u to=2.20903125m
.endc
.end
