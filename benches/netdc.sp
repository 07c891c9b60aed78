gleanfront net DC cell current under drive-pair DC

.include ../circuits/gleanfront.spice
.include cell.spice
.include logic.spice
.include drivers.spice
.include channel.spice
.include supplies.spice

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------
* One channel a run, filled in by scripts/channel_runs.tcl, so every case of a
* mismatch sample sees the same draw. The whole channel is connected, so the
* amplifier's input capacitance is charged through the cell at every edge like
* the pads. The third and fourth periods are whole, so over them the
* symmetric excitation cancels and only net DC stays. The second period is
* measured as well, with the suffix _p2, for comparison. The largest step is 0.25 us, because with
* 0.5 us half of the ff_hot samples stopped with a time step too small at the
* start of a dem edge.
.param rseg=@rseg@ dc_ea_p=@dc_ea_p@
Xchan d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk out_p out_n gf_channel
+ rseg={rseg} rin={rseg} dc_ea_p={dc_ea_p}

.control
save v.xchan.xcell.vdc_ea_p#branch v.xchan.xcell.vdc_ea_n#branch
+ xchan.ea_p xchan.ea_n xchan.xdut.xexc.dummy
tran 0.25u 4.21m 0 0.25u uic
meas tran idc_@case@_ea_p avg v.xchan.xcell.vdc_ea_p#branch from=2.20903125m to=4.20903125m
meas tran idc_@case@_ea_n avg v.xchan.xcell.vdc_ea_n#branch from=2.20903125m to=4.20903125m
meas tran idc_@case@_ea_p_p2 avg v.xchan.xcell.vdc_ea_p#branch from=1.20903125m to=2.20903125m
meas tran idc_@case@_ea_n_p2 avg v.xchan.xcell.vdc_ea_n#branch from=1.20903125m to=2.20903125m

* highest driven terminal and dummy node
let drv_v = (v(xchan.ea_p) + v(xchan.ea_n) + abs(v(xchan.ea_p) - v(xchan.ea_n))) / 2
meas tran drv_@case@ max drv_v from=205u to=4.20903125m
meas tran dum_@case@ max xchan.xdut.xexc.dummy from=205u to=4.20903125m
meas tran drv_@case@_p2 max drv_v from=205u to=2.20903125m
meas tran dum_@case@_p2 max xchan.xdut.xexc.dummy from=205u to=2.20903125m
.endc
.end
