ideal two-pole loop for the loop-gain probe

* inverting gain of 1000 with poles at 1 kHz and 1 MHz
Egain   n1   0    feedback 0  -1000
Rpole1  n1   n2   1k
Cpole1  n2   0    159.1549n
Ebuf1   n3   0    n2 0        1
Rpole2  n3   n4   1k
Cpole2  n4   0    159.1549p
Ebuf2   n5   0    n4 0        1
Rout    n5   x    1k

* break between driver x and load y
Vinj    y    x    dc 0 ac 1
Iinj    0    x    dc 0 ac 0

* divider load, feedback factor 0.5
Rtop    y    feedback 10k
Rbottom feedback 0    10k

.control
ac dec 40 10 100Meg
wrdata loop_v.dat v(x) v(y)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 100Meg
wrdata loop_i.dat i(vinj)
.endc
.end
