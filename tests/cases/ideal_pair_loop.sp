ideal two-pole loop broken at two nodes for the pair loop-gain probe

* inverting gain of 1000 with poles at 1 kHz and 1 MHz, sensing the mean of
* the two feedback nodes
Egain   n1   0    sense 0  -1000
Rpole1  n1   n2   1k
Cpole1  n2   0    159.1549n
Ebuf1   n3   0    n2 0        1
Rpole2  n3   n4   1k
Cpole2  n4   0    159.1549p
Ebuf2   n5   0    n4 0        1
Bsense  sense 0   v = 0.5 * v(fb_p) + 0.5 * v(fb_n)

* two unequal paths, 1 kohm and 3 kohm into 20 kohm dividers, so the loop
* gain is 1000 * 0.25 * (20/21 + 20/23)
Rout_p  n5   x_p  1k
Rout_n  n5   x_n  3k

* breaks between drivers x and loads y, driven in common mode
Vinj_p  y_p  x_p  dc 0 ac 1
Vinj_n  y_n  x_n  dc 0 ac 1
Iinj_p  0    x_p  dc 0 ac 0
Iinj_n  0    x_n  dc 0 ac 0

* divider loads, feedback factor 0.5 each
Rtop_p  y_p  fb_p 10k
Rbot_p  fb_p 0    10k
Rtop_n  y_n  fb_n 10k
Rbot_n  fb_n 0    10k

.control
ac dec 40 10 100Meg
wrdata pair_v.dat v(x_p) v(y_p) v(x_n) v(y_n)
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @iinj_p[acmag] = 1
alter @iinj_n[acmag] = 1
ac dec 40 10 100Meg
wrdata pair_i.dat i(vinj_p) i(vinj_n)
.endc
.end
