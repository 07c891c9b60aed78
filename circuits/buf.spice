* ==============================================================================
* buf.spice  hold filters and unity-gain output buffers
* ==============================================================================

* ------------------------------------------------------------------------------
* Op amp with NMOS input
* ------------------------------------------------------------------------------
.subckt buf_opamp_n vdd vss nbias inp inn out

* input stage
XM1    mirror inn    tail   vss  sg13_hv_nmos w=20u  l=4u  ng=2 as=12p   ad=12p   ps=41.2u pd=41.2u $ large area, offset
XM2    first  inp    tail   vss  sg13_hv_nmos w=20u  l=4u  ng=2 as=12p   ad=12p   ps=41.2u pd=41.2u $ matches XM1
XM3    mirror mirror vdd    vdd  sg13_hv_pmos w=4u   l=4u  ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ long load, matching
XM4    first  mirror vdd    vdd  sg13_hv_pmos w=4u   l=4u  ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ matches XM3
XM5    tail   nbias  vss    vss  sg13_hv_nmos w=2u   l=4u  ng=1 as=1.2p  ad=1.2p  ps=5.2u  pd=5.2u  $ 2.5 uA, copies nbias diode

* output stage
XM6    out    first  vdd    vdd  sg13_hv_pmos w=16u  l=4u  ng=2 as=9.6p  ad=9.6p  ps=33.2u pd=33.2u $ 4 x XM4 density, no systematic offset
XM7    out    nbias  vss    vss  sg13_hv_nmos w=4u   l=4u  ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ 5 uA, 2 x XM5

* compensation
XRz    first  zero   vss    rppd w=0.5u l=100u b=0                                                   $ about 50 kohm, moves zero into left half-plane
XCc    zero   out    cap_cmim w=50u l=50u                                                             $ 3.8 pF Miller
.ends buf_opamp_n

* ------------------------------------------------------------------------------
* Op amp with PMOS input
* ------------------------------------------------------------------------------
.subckt buf_opamp_p vdd vss pbias inp inn out

* input stage
XM1    mirror inn    tail   vdd  sg13_hv_pmos w=20u  l=4u  ng=2 as=12p   ad=12p   ps=41.2u pd=41.2u $ large area, offset
XM2    first  inp    tail   vdd  sg13_hv_pmos w=20u  l=4u  ng=2 as=12p   ad=12p   ps=41.2u pd=41.2u $ matches XM1
XM3    mirror mirror vss    vss  sg13_hv_nmos w=2u   l=4u  ng=1 as=1.2p  ad=1.2p  ps=5.2u  pd=5.2u  $ long load, matching
XM4    first  mirror vss    vss  sg13_hv_nmos w=2u   l=4u  ng=1 as=1.2p  ad=1.2p  ps=5.2u  pd=5.2u  $ matches XM3
XM5    tail   pbias  vdd    vdd  sg13_hv_pmos w=4u   l=4u  ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ 2.5 uA, copies ib_buf diode

* output stage
XM6    out    first  vss    vss  sg13_hv_nmos w=8u   l=4u  ng=2 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ 4 x XM4 density, no systematic offset
XM7    out    pbias  vdd    vdd  sg13_hv_pmos w=8u   l=4u  ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ 5 uA, 2 x XM5

* compensation
XRz    first  zero   vss    rppd w=0.5u l=100u b=0                                                   $ about 50 kohm, moves zero into left half-plane
XCc    zero   out    cap_cmim w=50u l=50u                                                             $ 3.8 pF Miller
.ends buf_opamp_p

* ------------------------------------------------------------------------------
* Output buffer pair
* ------------------------------------------------------------------------------
.subckt buf vdd vss ib_buf dmp dmn out_p out_n

* bias
XMb1   ib_buf ib_buf vdd    vdd  sg13_hv_pmos w=4u   l=4u  ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ diode for 2.5 uA sink, long
XMb2   nbias  ib_buf vdd    vdd  sg13_hv_pmos w=4u   l=4u  ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ matches XMb1
XMb3   nbias  nbias  vss    vss  sg13_hv_nmos w=2u   l=4u  ng=1 as=1.2p  ad=1.2p  ps=5.2u  pd=5.2u  $ diode, long for mirror match

* hold filters
* About 4 Mohm and 15 pF per side give a 60 us time constant. The resistor
* comes straight after the demodulator, so the capacitor holds whenever the
* switches are open.
XRp    dmp    hold_p vss    rppd w=0.5u l=100u b=79                                                 $ 80 segments, about 4 Mohm
XCp1   hold_p vss    cap_cmim w=50u l=50u                                                             $ 3.8 pF unit
XCp2   hold_p vss    cap_cmim w=50u l=50u                                                             $ 3.8 pF unit
XCp3   hold_p vss    cap_cmim w=50u l=50u                                                             $ 3.8 pF unit
XCp4   hold_p vss    cap_cmim w=50u l=50u                                                             $ 3.8 pF unit
XRn    dmn    hold_n vss    rppd w=0.5u l=100u b=79                                                 $ matches XRp
XCn1   hold_n vss    cap_cmim w=50u l=50u                                                             $ 3.8 pF unit
XCn2   hold_n vss    cap_cmim w=50u l=50u                                                             $ 3.8 pF unit
XCn3   hold_n vss    cap_cmim w=50u l=50u                                                             $ 3.8 pF unit
XCn4   hold_n vss    cap_cmim w=50u l=50u                                                             $ 3.8 pF unit

* followers
Xamp_p  vdd vss nbias  hold_p out_p out_p  buf_opamp_n
Xamp_n  vdd vss ib_buf hold_n out_n out_n  buf_opamp_p

* wire load
Cw_out_p  out_p  vss  100f
Cw_out_n  out_n  vss  100f
Cw_nbias  nbias  vss  30f
.ends buf
