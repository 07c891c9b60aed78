two-line bench
.include parts.spice
.param rseg=@rseg@
.meas tran vo_@case@ avg v(out)
.end
