gleanfront channel at 417 ohm, 5 kohm and 21.3 kohm

.include ../circuits/gleanfront.spice
.include cell.spice
.include logic.spice
.include supplies.spice

.param vddd=1.2
.param rcell=417

Xlogic vddd 0 rst_ctl en_ctl ph_p ph_n dum rest dem blk gf_logic
Xdut   vdd 0 vddd vref ph_p ph_n dum rest dem blk ea_p ea_n es_p es_n out_p out_n gleanfront
Xcell  ea_p ea_n es_p es_n 0 gf_cell rseg={rcell} rin={rcell}

.option method=gear reltol=1e-4

.control
save out_p out_n vvdd#branch xdut.src
tran 0.5u 4.012m 0 2u
let vout = v(out_p) - v(out_n)
meas tran vo_417 avg vout from=2.01171875m to=4.01171875m
meas tran idd_417 avg vvdd#branch from=2.01171875m to=4.01171875m
meas tran src_417 max xdut.src from=20u to=4.01171875m

alterparam rcell=5000
reset
tran 0.5u 4.012m 0 2u
let vout = v(out_p) - v(out_n)
meas tran vo_5k avg vout from=2.01171875m to=4.01171875m
meas tran idd_5k avg vvdd#branch from=2.01171875m to=4.01171875m
meas tran src_5k max xdut.src from=20u to=4.01171875m

alterparam rcell=21300
reset
tran 0.5u 4.012m 0 2u
let vout = v(out_p) - v(out_n)
meas tran vo_21k avg vout from=2.01171875m to=4.01171875m
meas tran idd_21k avg vvdd#branch from=2.01171875m to=4.01171875m
meas tran src_21k max xdut.src from=20u to=4.01171875m
.endc
.end
