* ==============================================================================
* demod.spice  switching demodulator with level shifters
* ==============================================================================

* ------------------------------------------------------------------------------
* Logic cells on vdd
* ------------------------------------------------------------------------------
.subckt demod_inv vdd vss a y
XMP    y      a      vdd    vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=1.2p  ad=1.2p  ps=5.2u  pd=5.2u  $ minimum length, fast edge
XMN    y      a      vss    vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ minimum length, fast edge
.ends demod_inv

.subckt demod_nor3 vdd vss a b c y
XMP1   p1     a      vdd    vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ three in series, wide
XMP2   p2     b      p1     vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ three in series, wide
XMP3   y      c      p2     vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ three in series, wide
XMN1   y      a      vss    vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ parallel, minimum
XMN2   y      b      vss    vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ parallel, minimum
XMN3   y      c      vss    vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ parallel, minimum

* wire loads
* The nodes between the series pull-ups float while two of them are off.
Cw_p1  p1  vss  10f
Cw_p2  p2  vss  10f
.ends demod_nor3

* ------------------------------------------------------------------------------
* Level shifters
* ------------------------------------------------------------------------------
* The reset side is pulled down through a device gated by vddd with its source
* on the input, so no core-supply inverter is needed and the latch can leave its
* power-up state only while vddd is present. A loss of vddd after power-up
* leaves the latch in its last state.
.subckt demod_latch vdd vss vddd in set reset
XMN1   set    in     vss    vss  sg13_hv_nmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ strong, overrides latch at low vddd
XMN2   reset  vddd   in     vss  sg13_hv_nmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ matches XMN1, needs vddd to conduct
XMP1   set    reset  vdd    vdd  sg13_hv_pmos w=0.5u l=3u    ng=1 as=0.3p  ad=0.3p  ps=2.2u  pd=2.2u  $ weak, loses to input device
XMP2   reset  set    vdd    vdd  sg13_hv_pmos w=0.5u l=3u    ng=1 as=0.3p  ad=0.3p  ps=2.2u  pd=2.2u  $ weak, loses to input device
XMN3   set    reset  vss    vss  sg13_hv_nmos w=0.5u l=3u    ng=1 as=0.3p  ad=0.3p  ps=2.2u  pd=2.2u  $ weak keeper, holds low side
XMN4   reset  set    vss    vss  sg13_hv_nmos w=0.5u l=3u    ng=1 as=0.3p  ad=0.3p  ps=2.2u  pd=2.2u  $ weak keeper, holds low side
.ends demod_latch

* The capacitors start each latch in the state that its input holds while the
* sequencer is in reset, so no latch turns on the slow vddd ramp.
.subckt demod_shift_low vdd vss vddd in hi lo
Xlatch vdd vss vddd in set reset demod_latch
XC1    set    vdd    cap_cmim w=6u l=6u                                                             $ power-up preset, hi low
XC2    reset  vss    cap_cmim w=6u l=6u                                                             $ power-up preset, hi low
Xout1  vdd vss set   hi   demod_inv
Xout2  vdd vss reset lo   demod_inv
.ends demod_shift_low

.subckt demod_shift_high vdd vss vddd in hi lo
Xlatch vdd vss vddd in set reset demod_latch
XC1    set    vss    cap_cmim w=6u l=6u                                                             $ power-up preset, hi high
XC2    reset  vdd    cap_cmim w=6u l=6u                                                             $ power-up preset, hi high
Xout1  vdd vss set   hi   demod_inv
Xout2  vdd vss reset lo   demod_inv
.ends demod_shift_high

* ------------------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------------------
.subckt demod_tg vdd vss a b on off
XMN    a      on     b      vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ small charge, far below RC resistor
XMP    a      off    b      vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=1.2p  ad=1.2p  ps=5.2u  pd=5.2u  $ channel charge matched to XMN at mid-rail
.ends demod_tg

* ------------------------------------------------------------------------------
* Demodulator
* ------------------------------------------------------------------------------
.subckt demod vdd vss vddd inp inn dem blk dmp dmn

* level shifters
Xshift_dem  vdd vss vddd dem dem_hi dem_lo   demod_shift_low
Xshift_blk  vdd vss vddd blk blk_hi blk_lo   demod_shift_high

* break-before-make enables
* Each enable waits for the other pair's NMOS gate to fall, so the straight
* and swapped pairs are never on together.
Xnor_s  vdd vss dem_lo blk_hi swap_on  straight_en  demod_nor3
Xnor_w  vdd vss dem_hi blk_hi straight_on swap_en   demod_nor3
Xdrv_s1 vdd vss straight_en  straight_off  demod_inv
Xdrv_s2 vdd vss straight_off straight_on   demod_inv
Xdrv_w1 vdd vss swap_en      swap_off      demod_inv
Xdrv_w2 vdd vss swap_off     swap_on       demod_inv

* commutator
Xtg_pp  vdd vss inp dmp straight_on straight_off demod_tg
Xtg_nn  vdd vss inn dmn straight_on straight_off demod_tg
Xtg_pn  vdd vss inp dmn swap_on     swap_off     demod_tg
Xtg_np  vdd vss inn dmp swap_on     swap_off     demod_tg

* wire load
Cw_dmp  dmp  vss  30f
Cw_dmn  dmn  vss  30f
.ends demod
