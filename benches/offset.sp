gleanfront demodulated offset with the inner segment shorted

.include ../circuits/gleanfront.spice
.include cell.spice
.include logic.spice
.include drivers.spice
.include channel.spice
.include supplies.spice

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------
* The sense pair sees no signal, so what the output holds is offset of the
* demodulator, the buffers and edges leaking past the blanking.
Xshort     d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk out_p out_n gf_channel rseg=417 rin=1m

.control
save out_p out_n
tran 0.5u 4.21m 0 0.5u uic
let vo_short_diff = v(out_p) - v(out_n)
meas tran vo_short avg vo_short_diff from=2.20903125m to=4.20903125m
meas tran vo_short_p2 avg vo_short_diff from=1.20903125m to=2.20903125m
.endc
.end
