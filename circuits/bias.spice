* ==============================================================================
* bias.spice  reference currents from vref over rppd
* ==============================================================================

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
.subckt bias_ota vdd vss inp inn out nbias
XM1    mirror inp    tail   vss  sg13_hv_nmos w=8u l=2u ng=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u $ low Vgs, tail headroom
XM2    out    inn    tail   vss  sg13_hv_nmos w=8u l=2u ng=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u $ low Vgs, tail headroom
XM3    mirror mirror vdd    vdd  sg13_hv_pmos w=2u l=4u ng=1 as=1.2p ad=1.2p ps=5.2u  pd=5.2u  $ long load, gain
XM4    out    mirror vdd    vdd  sg13_hv_pmos w=2u l=4u ng=1 as=1.2p ad=1.2p ps=5.2u  pd=5.2u  $ long load, gain
XM5    tail   nbias  vss    vss  sg13_hv_nmos w=4u l=8u ng=1 as=2.4p ad=2.4p ps=9.2u  pd=9.2u  $ 2.5 uA, copies nbias diode
.ends bias_ota

* ------------------------------------------------------------------------------
* V-to-I core, mirrors and start-up
* ------------------------------------------------------------------------------
.subckt bias_core vdd vss gate fb nbias ib_exc ib_amp ib_buf

* voltage to current
XM0    pbias  gate   fb     vss  sg13_hv_nmos w=8u l=1u ng=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u $ low Vgs, OTA output headroom
XR0    fb     vss    vss    rppd w=1u l=1846u b=0                                                 $ 480 kohm, 2.5 uA at 1.2 V
XC0    gate   vss    cap_cmim w=18u l=18u                                                          $ dominant pole, 0.49 pF

* mirrors
XM6    pbias  pbias  vdd    vdd  sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u  pd=9.2u  $ long, low Vsg keeps XM0 saturated
XM7    nbias  pbias  vdd    vdd  sg13_hv_pmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u  pd=9.2u  $ matches XM6
XM8    nbias  nbias  vss    vss  sg13_hv_nmos w=4u l=8u ng=1 as=2.4p ad=2.4p ps=9.2u  pd=9.2u  $ long, output resistance
XM9    ib_exc nbias  vss    vss  sg13_hv_nmos w=4u l=8u ng=1 as=2.4p ad=2.4p ps=9.2u  pd=9.2u  $ 2.5 uA, matches XM8
XM10   ib_amp nbias  vss    vss  sg13_hv_nmos w=4u l=8u ng=1 as=2.4p ad=2.4p ps=9.2u  pd=9.2u  $ 2.5 uA, matches XM8
XM11   ib_buf nbias  vss    vss  sg13_hv_nmos w=4u l=8u ng=1 as=2.4p ad=2.4p ps=9.2u  pd=9.2u  $ 2.5 uA, matches XM8

* start-up
* The weak pull-up holds the kick device on until nbias carries current, and
* costs its own current in operation because XM13 then sinks it.
* Without XC1 the start node carries only junctions. In some mismatch samples
* it went 0.3 V below ground early in the supply ramp, and the run stopped with
* a time step too small when the kick came at vdd near 1.3 V.
XM12   start  vss    vdd    vdd  sg13_hv_pmos w=0.5u l=100u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ weak pull-up, sub-uA
XM13   start  nbias  vss    vss  sg13_hv_nmos w=4u l=8u ng=1 as=2.4p ad=2.4p ps=9.2u  pd=9.2u  $ outsinks pull-up once running
XM14   pbias  start  vss    vss  sg13_hv_nmos w=1u l=4u ng=1 as=0.6p ad=0.6p ps=3.2u  pd=3.2u  $ kick into pbias, long to bound its current
XC1    start  vss    cap_cmim w=8u l=8u                                                           $ 96 fF, slows the kick

* wire load
Cw_ib_exc  ib_exc vss 50f
Cw_ib_amp  ib_amp vss 50f
Cw_ib_buf  ib_buf vss 50f
.ends bias_core

* ------------------------------------------------------------------------------
* Bias block
* ------------------------------------------------------------------------------
.subckt bias vdd vss vref ib_exc ib_amp ib_buf
Xota   vdd vss vref fb   gate  nbias bias_ota
Xcore  vdd vss gate fb   nbias ib_exc ib_amp ib_buf bias_core
.ends bias
