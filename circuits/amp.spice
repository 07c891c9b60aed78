* ==============================================================================
* amp.spice  capacitively coupled fully differential sense amplifier
* ==============================================================================
* amp_core is supplied by signoff with every deck, from its layout.

* ------------------------------------------------------------------------------
* Bias voltages
* ------------------------------------------------------------------------------
.subckt amp_bias vdd vss ib_amp vbn vbpc vbnc vcm

* reference diode
XM0    ib_amp ib_amp vdd    vdd  sg13_hv_pmos w=16u   l=2u  ng=1 as=9.6p  ad=9.6p  ps=33.2u pd=33.2u $ 2.5 uA, low Vsg for tail headroom

* NMOS sink bias
XM1    vbn    ib_amp vdd    vdd  sg13_hv_pmos w=6.4u  l=2u  ng=1 as=3.84p ad=3.84p ps=14u   pd=14u   $ 1 uA
XM2    vbn    vbn    vss    vss  sg13_hv_nmos w=24u   l=60u ng=1 as=14.4p ad=14.4p ps=49.2u pd=49.2u $ density and length of the fixed sinks

* NMOS cascode bias
XM3    vbnc   ib_amp vdd    vdd  sg13_hv_pmos w=3.2u  l=2u  ng=1 as=1.92p ad=1.92p ps=7.6u  pd=7.6u  $ 0.5 uA
XM4    vbnc   vbnc   vss    vss  sg13_hv_nmos w=1u    l=20u ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ weak diode, high Vgs

* PMOS cascode bias
XM5    vbpc   vbpc   vdd    vdd  sg13_hv_pmos w=1u    l=10u ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ weak diode, high Vsg
XM6    vbpc   vbn    vss    vss  sg13_hv_nmos w=12u   l=60u ng=1 as=7.2p  ad=7.2p  ps=25.2u pd=25.2u $ 0.5 uA, half of XM2

* mid-supply reference
XR0    vdd    vcm    vss    rppd w=0.5u l=3940u b=0                                                  $ 2 Mohm, matches XR1
XR1    vcm    vss    vss    rppd w=0.5u l=3940u b=0                                                  $ 2 Mohm, 0.8 uA at 3.3 V

Cw_ib_amp ib_amp vss 50f
.ends amp_bias

* ------------------------------------------------------------------------------
* Folded-cascode OTA, without its input pair
* ------------------------------------------------------------------------------
.subckt amp_ota vdd vss tail foldn foldp outp outn cmfb vbp vbn vbpc vbnc

* tail
XM1    tail   vbp    vdd    vdd  sg13_hv_pmos w=204.8u l=2u ng=8  as=46.6p ad=38.9p ps=260u pd=208u $ 32 uA, low Vsd for input range

* folding sinks
XM4    foldn  vbn    vss    vss  sg13_hv_nmos w=420u  l=60u ng=8  as=95.6p ad=79.8p ps=532u  pd=426u  $ 18 uA, 60 um for flicker at ff_hot
XM5    foldp  vbn    vss    vss  sg13_hv_nmos w=420u  l=60u ng=8  as=95.6p ad=79.8p ps=532u  pd=426u  $ matches XM4
XM6    foldn  cmfb   vss    vss  sg13_hv_nmos w=4u    l=32u ng=1  as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ 2 uA, small and long CMFB share for low noise
XM7    foldp  cmfb   vss    vss  sg13_hv_nmos w=4u    l=32u ng=1  as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ matches XM6

* cascodes
XM8    outn   vbnc   foldn  vss  sg13_hv_nmos w=16u   l=2u  ng=1  as=9.6p  ad=9.6p  ps=33.2u pd=33.2u $ 4 uA, low Vdsat
XM9    outp   vbnc   foldp  vss  sg13_hv_nmos w=16u   l=2u  ng=1  as=9.6p  ad=9.6p  ps=33.2u pd=33.2u $ matches XM8
XM10   outn   vbpc   topn   vdd  sg13_hv_pmos w=16u   l=2u  ng=1  as=9.6p  ad=9.6p  ps=33.2u pd=33.2u $ 4 uA, low Vdsat
XM11   outp   vbpc   topp   vdd  sg13_hv_pmos w=16u   l=2u  ng=1  as=9.6p  ad=9.6p  ps=33.2u pd=33.2u $ matches XM10

* load sources
XM12   topn   vbp    vdd    vdd  sg13_hv_pmos w=232u  l=16u ng=4  as=61.4p ad=44p   ps=352u  pd=236u  $ 4 uA, long for flicker
XM13   topp   vbp    vdd    vdd  sg13_hv_pmos w=232u  l=16u ng=4  as=61.4p ad=44p   ps=352u  pd=236u  $ matches XM12

Cw_tail tail   vss 20f
.ends amp_ota

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
.subckt amp_cmfb vdd vss outp outn vcm vbp cmfb

* output averaging
* The averaging resistors load each output with 4 Mohm, which sets the OTA
* DC gain to about 1300. A differential-difference pair would avoid the load
* but runs out of linear range long before the 0.95 V output swing.
XR1    outp   average vss   rppd w=0.5u l=7880u b=0                                                   $ 4 Mohm, keeps gain loss small
XR2    outn   average vss   rppd w=0.5u l=7880u b=0                                                   $ matches XR1
XC1    outp   average cap_cmim w=25.8u l=25.8u                                                         $ 1 pF, bypass for CMFB speed
XC2    outn   average cap_cmim w=25.8u l=25.8u                                                         $ matches XC1

* error pair
XM1    tail   vbp    vdd    vdd  sg13_hv_pmos w=25.6u l=2u  ng=1 as=15.4p ad=15.4p ps=52.4u pd=52.4u $ 4 uA
XM2    sense  average tail  tail sg13_hv_pmos w=32u   l=2u  ng=1 as=19.2p ad=19.2p ps=65.2u pd=65.2u $ weak inversion, CMFB gain
XM3    cmfb   vcm    tail   tail sg13_hv_pmos w=32u   l=2u  ng=1 as=19.2p ad=19.2p ps=65.2u pd=65.2u $ matches XM2

* loads
XM4    cmfb   cmfb   vss    vss  sg13_hv_nmos w=4u    l=32u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ 2 uA, copied 1:1 to the CMFB sinks
XM5    sense  sense  vss    vss  sg13_hv_nmos w=4u    l=32u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ matches XM4

Cw_average average vss 20f
.ends amp_cmfb

* ------------------------------------------------------------------------------
* Pseudo-resistors and reset
* ------------------------------------------------------------------------------
.subckt amp_feedback vdd vss rst_amp inp inn outp outn

* pseudo-resistors
* Gate and well of each pair sit on its middle node, so one device of the pair
* is always at Vgs = 0 and sets the resistance. With the reset open the DC
* operating point rarely converges through these 1e12 ohm paths, so channel
* benches start from zero with the reset closed.
XM1    midp1  midp1  outn   midp1 sg13_hv_pmos w=0.5u l=10u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ long, low leakage
XM2    midp1  midp1  nodep  midp1 sg13_hv_pmos w=0.5u l=10u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ matches XM1
XM3    midp2  midp2  nodep  midp2 sg13_hv_pmos w=0.5u l=10u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ matches XM1
XM4    midp2  midp2  inp    midp2 sg13_hv_pmos w=0.5u l=10u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ matches XM1
XM5    midn1  midn1  outp   midn1 sg13_hv_pmos w=0.5u l=10u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ matches XM1
XM6    midn1  midn1  noden  midn1 sg13_hv_pmos w=0.5u l=10u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ matches XM1
XM7    midn2  midn2  noden  midn2 sg13_hv_pmos w=0.5u l=10u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ matches XM1
XM8    midn2  midn2  inn    midn2 sg13_hv_pmos w=0.5u l=10u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ matches XM1

* reset switches
* NMOS in the substrate, so neither junction can forward-bias when the output
* swings below the summing node and discharge Cf. A PMOS with its well on the
* output does exactly that on every negative half period.
XM9    outn   rst_amp inp    vss   sg13_hv_nmos w=4u   l=0.5u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ about 20 kohm at 1.65 V, small charge
XM10   outp   rst_amp inn    vss   sg13_hv_nmos w=4u   l=0.5u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ matches XM9

Cw_inp  inp    vss 50f
Cw_inn  inn    vss 50f
.ends amp_feedback

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
.subckt amp vdd vss ib_amp rst_amp es_p es_n outp outn
Xbias      vdd vss ib_amp vbn vbpc vbnc vcm                            amp_bias
Xota       vdd vss tail foldn foldp outp outn cmfb ib_amp vbn vbpc vbnc amp_ota
Xcmfb      vdd vss outp outn vcm ib_amp cmfb                           amp_cmfb
Xcore      vss tail foldn foldp inp inn es_p es_n outp outn            amp_core
Xfeedback  vdd vss rst_amp inp inn outp outn                           amp_feedback
.ends amp
