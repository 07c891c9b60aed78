* ==============================================================================
* exc.spice  excitation source, H-bridge and return amplifier
* ==============================================================================

* ------------------------------------------------------------------------------
* Logic cells on vdd
* ------------------------------------------------------------------------------
.subckt exc_inverter vdd vss in out
XM1    out    in      vss    vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ minimum, light load
XM2    out    in      vdd    vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=1.2p  ad=1.2p  ps=5.2u  pd=5.2u  $ balanced with XM1
.ends exc_inverter

.subckt exc_nor2 vdd vss a b out
XM1    out    a       vss    vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ parallel, minimum
XM2    out    b       vss    vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ parallel, minimum
XM3    upper  a       vdd    vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ series pair, doubled
XM4    out    b       upper  vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ series pair, doubled

* wire load
* The node between the series pull-ups floats while both are off. Without
* its wire load ngspice loses it while vddd ramps and the latches turn.
Cw_upper    upper    vss 10f
.ends exc_nor2

* Switch gate drivers. The NOR and NAND pull-ups and pull-downs are sized
* equal, so a high side and the dummy switch close and open at the same rate.
.subckt exc_drive_nor vdd vss a b out
XM1    out    a       vss    vss  sg13_hv_nmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ few ns into switch gate
XM2    out    b       vss    vss  sg13_hv_nmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ few ns into switch gate
XM3    upper  a       vdd    vdd  sg13_hv_pmos w=16u  l=0.45u ng=2 as=4.8p  ad=8.0p  ps=20.8u pd=33.2u $ series pair, doubled
XM4    out    b       upper  vdd  sg13_hv_pmos w=16u  l=0.45u ng=2 as=8.0p  ad=4.8p  ps=33.2u pd=20.8u $ series pair, doubled

* wire load
Cw_upper    upper    vss 20f
.ends exc_drive_nor

.subckt exc_drive_nand vdd vss a b out
XM1    out    a       lower  vss  sg13_hv_nmos w=8u   l=0.45u ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ series pair, doubled
XM2    lower  b       vss    vss  sg13_hv_nmos w=8u   l=0.45u ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ series pair, doubled
XM3    out    a       vdd    vdd  sg13_hv_pmos w=8u   l=0.45u ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ half of NOR pair
XM4    out    b       vdd    vdd  sg13_hv_pmos w=8u   l=0.45u ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ half of NOR pair

* wire load
Cw_lower    lower    vss 20f
.ends exc_drive_nand

.subckt exc_drive_nand3 vdd vss a b c out
XM1    out    a       upper  vss  sg13_hv_nmos w=12u  l=0.45u ng=2 as=3.6p  ad=6.0p  ps=15.6u pd=25.2u $ series triple, tripled
XM2    upper  b       lower  vss  sg13_hv_nmos w=12u  l=0.45u ng=2 as=6.0p  ad=6.0p  ps=25.2u pd=25.2u $ series triple, tripled
XM3    lower  c       vss    vss  sg13_hv_nmos w=12u  l=0.45u ng=2 as=6.0p  ad=3.6p  ps=25.2u pd=15.6u $ series triple, tripled
XM4    out    a       vdd    vdd  sg13_hv_pmos w=8u   l=0.45u ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ as NAND pull-up
XM5    out    b       vdd    vdd  sg13_hv_pmos w=8u   l=0.45u ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ as NAND pull-up
XM6    out    c       vdd    vdd  sg13_hv_pmos w=8u   l=0.45u ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ as NAND pull-up

* wire loads
Cw_upper    upper    vss 20f
Cw_lower    lower    vss 20f
.ends exc_drive_nand3

.subckt exc_drive_inv vdd vss in out
XM1    out    in      vss    vss  sg13_hv_nmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ few ns into switch gate
XM2    out    in      vdd    vdd  sg13_hv_pmos w=8u   l=0.45u ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ balanced with XM1
.ends exc_drive_inv

* ------------------------------------------------------------------------------
* Level shifters
* ------------------------------------------------------------------------------
* The reset side is pulled down by a device gated by vddd with its source on
* the input, so no core-supply inverter is needed. Weak NMOS keepers make the
* latch static with vddd absent, so no output inverter sits at mid-rail.
.subckt exc_shifter_latch vdd vss vddd in set reset
XM1    set    in      vss    vss  sg13_hv_nmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ wins over pull-up at 0.8 V
XM2    reset  vddd    in     vss  sg13_hv_nmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ matches XM1
XM3    set    reset   vdd    vdd  sg13_hv_pmos w=1u   l=2u    ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ weak, loses to XM1
XM4    reset  set     vdd    vdd  sg13_hv_pmos w=1u   l=2u    ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ matches XM3
XM5    set    reset   vss    vss  sg13_hv_nmos w=0.5u l=3u    ng=1 as=0.3p  ad=0.3p  ps=2.2u  pd=2.2u  $ weak keeper
XM6    reset  set     vss    vss  sg13_hv_nmos w=0.5u l=3u    ng=1 as=0.3p  ad=0.3p  ps=2.2u  pd=2.2u  $ weak keeper

* wire loads
Cw_set    set    vss 10f
Cw_reset  reset  vss 10f
.ends exc_shifter_latch

* Each shifter powers up in the state that its input holds while the
* sequencer is in reset, so no latch turns when vddd arrives. A latch that
* turns on the slow vddd ramp is a fold that ngspice fails to follow.
.subckt exc_shifter_low vdd vss vddd in out out_b
Xlatch vdd vss vddd in set reset exc_shifter_latch
XC1    set    vdd     cap_cmim w=6u l=6u                                                                 $ power-up preset, out low
XC2    reset  vss     cap_cmim w=6u l=6u                                                                 $ power-up preset, out low
Xout   vdd vss set   out   exc_inverter
Xout_b vdd vss reset out_b exc_inverter
Cw_out    out    vss 20f
Cw_out_b  out_b  vss 20f
.ends exc_shifter_low

.subckt exc_shifter_high vdd vss vddd in out out_b
Xlatch vdd vss vddd in set reset exc_shifter_latch
XC1    set    vss     cap_cmim w=6u l=6u                                                                 $ power-up preset, out high
XC2    reset  vdd     cap_cmim w=6u l=6u                                                                 $ power-up preset, out high
Xout   vdd vss set   out   exc_inverter
Xout_b vdd vss reset out_b exc_inverter
Cw_out    out    vss 20f
Cw_out_b  out_b  vss 20f
.ends exc_shifter_high

* Core supply sense. A ratioed stage with no feedback, so it follows the vddd
* ramp smoothly. The weak pull-up and the capacitor hold core_on low while
* vddd is absent, at power-up and after a loss of vddd.
.subckt exc_core_sense vdd vss vddd core_on core_off
XM1    sense  vddd    vss    vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=1.2p  ad=1.2p  ps=5.2u  pd=5.2u  $ half of shifter input
XM2    sense  vss     vdd    vdd  sg13_hv_pmos w=0.5u l=100u  ng=1 as=0.3p  ad=0.3p  ps=2.2u  pd=2.2u  $ weak pull-up, sub-uA
XC1    sense  vdd     cap_cmim w=6u l=6u                                                                 $ power-up default, sense high
Xon    vdd vss sense   core_on  exc_inverter
Xoff   vdd vss core_on core_off exc_inverter
Cw_sense  sense  vss 10f
.ends exc_core_sense

* ------------------------------------------------------------------------------
* Delay cells of the non-overlap stage
* ------------------------------------------------------------------------------
* The first inverter is long and loaded by a MIM capacitor, so the delay is
* set here and not by any shifter node.
.subckt exc_delay_overlap vdd vss in out
XM1    slow   in      vss    vss  sg13_hv_nmos w=1u   l=2u    ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ slow fall
XM2    slow   in      vdd    vdd  sg13_hv_pmos w=2u   l=2u    ng=1 as=1.2p  ad=1.2p  ps=5.2u  pd=5.2u  $ slow rise, sets the overlap
XC1    slow   vss     cap_cmim w=16u l=16u                                                               $ 0.38 pF, about 8 ns
Xout   vdd vss slow out exc_inverter
.ends exc_delay_overlap

.subckt exc_delay_break vdd vss in out
XM1    slow   in      vss    vss  sg13_hv_nmos w=1u   l=2u    ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ slow fall
XM2    slow   in      vdd    vdd  sg13_hv_pmos w=2u   l=2u    ng=1 as=1.2p  ad=1.2p  ps=5.2u  pd=5.2u  $ slow rise
XC1    slow   vss     cap_cmim w=5u  l=5u                                                                $ 38 fF
Xout   vdd vss slow out exc_inverter
.ends exc_delay_break

* ------------------------------------------------------------------------------
* Return amplifier
* ------------------------------------------------------------------------------
* A differential-difference pair compares (es_p + es_n)/2 with vsol, and the
* current of the vsol side is mirrored 1:4 into the sink at ret. The sink
* then carries exactly the excitation current when the sense common mode
* equals vsol, because tails and excitation come from the same mirror. ret is
* the dominant pole, loaded through the cell by the solution capacitance.
.subckt exc_return vdd vss pmirror pcasc es_p es_n vsol ret

* tails, one mirror unit each
XM1    tap_a  pmirror vdd    vdd    sg13_hv_pmos w=8u  l=4u  ng=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u $ mirror unit, 2.5 uA
XM2    tail_a pcasc   tap_a  tap_a  sg13_hv_pmos w=8u  l=4u  ng=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u $ cascode unit, own well
XM3    tap_b  pmirror vdd    vdd    sg13_hv_pmos w=8u  l=4u  ng=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u $ mirror unit, 2.5 uA
XM4    tail_b pcasc   tap_b  tap_b  sg13_hv_pmos w=8u  l=4u  ng=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u $ cascode unit, own well

* input pairs
XM5    side_s es_p    tail_a tail_a sg13_hv_pmos w=2u  l=8u  ng=1 as=1.2p ad=1.2p ps=5.2u  pd=5.2u  $ long, low gm sets crossover
XM6    side_r vsol    tail_a tail_a sg13_hv_pmos w=2u  l=8u  ng=1 as=1.2p ad=1.2p ps=5.2u  pd=5.2u  $ matches XM5
XM7    side_s es_n    tail_b tail_b sg13_hv_pmos w=2u  l=8u  ng=1 as=1.2p ad=1.2p ps=5.2u  pd=5.2u  $ matches XM5
XM8    side_r vsol    tail_b tail_b sg13_hv_pmos w=2u  l=8u  ng=1 as=1.2p ad=1.2p ps=5.2u  pd=5.2u  $ matches XM5

* loads and sink
XM9    side_s side_s  vss    vss    sg13_hv_nmos w=4u  l=2u  ng=1 as=2.4p ad=2.4p ps=9.2u  pd=9.2u  $ balances XM10
XM10   side_r side_r  vss    vss    sg13_hv_nmos w=4u  l=2u  ng=1 as=2.4p ad=2.4p ps=9.2u  pd=9.2u  $ sink unit, 2.5 uA
XM11a  ret    side_r  vss    vss    sg13_hv_nmos w=4u  l=2u  ng=1 as=2.4p ad=2.4p ps=9.2u  pd=9.2u  $ sink unit, low Vdsat for ret at 0.3 V
XM11b  ret    side_r  vss    vss    sg13_hv_nmos w=4u  l=2u  ng=1 as=2.4p ad=2.4p ps=9.2u  pd=9.2u  $ sink unit
XM11c  ret    side_r  vss    vss    sg13_hv_nmos w=4u  l=2u  ng=1 as=2.4p ad=2.4p ps=9.2u  pd=9.2u  $ sink unit
XM11d  ret    side_r  vss    vss    sg13_hv_nmos w=4u  l=2u  ng=1 as=2.4p ad=2.4p ps=9.2u  pd=9.2u  $ sink unit

* wire loads
Cw_side_s side_s vss 10f
Cw_side_r side_r vss 10f
.ends exc_return

* ------------------------------------------------------------------------------
* Excitation block
* ------------------------------------------------------------------------------
* vref is not loaded. vsol follows it through ib_exc (vref over the bias rppd)
* times the 400 kohm rppd below, so the port carries no current.
.subckt exc vdd vss vddd vref ib_exc ph_p ph_n dum pol rest es_p es_n ea_p ea_n rst_amp

* reference side
* The drop across XR1 sets the drain voltage of XM1 (about 0.3 V). Both track
* the bias resistor, so this drop holds over corners.
XM1    ref_tap  pmirror vdd      vdd      sg13_hv_pmos w=8u  l=4u    ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ mirror unit, long for matching
XM2    pmirror  ib_exc  ref_tap  ref_tap  sg13_hv_pmos w=8u  l=4u    ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ cascode unit, own well
XR1    pmirror  ib_exc  vss      rppd w=1u l=465u b=0                                                        $ 120 kohm, 0.3 V at 2.5 uA

* output side, four units
XM3a   out_tap  pmirror vdd      vdd      sg13_hv_pmos w=8u  l=4u    ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ mirror unit
XM3b   out_tap  pmirror vdd      vdd      sg13_hv_pmos w=8u  l=4u    ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ mirror unit
XM3c   out_tap  pmirror vdd      vdd      sg13_hv_pmos w=8u  l=4u    ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ mirror unit
XM3d   out_tap  pmirror vdd      vdd      sg13_hv_pmos w=8u  l=4u    ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ mirror unit
XM4a   src      ib_exc  out_tap  out_tap  sg13_hv_pmos w=8u  l=4u    ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ cascode unit, own well
XM4b   src      ib_exc  out_tap  out_tap  sg13_hv_pmos w=8u  l=4u    ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ cascode unit, own well
XM4c   src      ib_exc  out_tap  out_tap  sg13_hv_pmos w=8u  l=4u    ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ cascode unit, own well
XM4d   src      ib_exc  out_tap  out_tap  sg13_hv_pmos w=8u  l=4u    ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ cascode unit, own well

* solution reference
XM5    sol_tap  pmirror vdd      vdd      sg13_hv_pmos w=8u  l=4u    ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ mirror unit, 2.5 uA
XM6    vsol     ib_exc  sol_tap  sol_tap  sg13_hv_pmos w=8u  l=4u    ng=1 as=4.8p  ad=4.8p  ps=17.2u pd=17.2u $ cascode unit, own well
XR4    vsol     vss     vss      rppd w=1u l=1538u b=0                                                       $ 400 kohm, 1.0 V at 2.5 uA
XC4    vsol     vss     cap_cmim w=26u l=26u                                                                 $ 1 pF, filters vsol

Xreturn vdd vss pmirror ib_exc es_p es_n vsol ret exc_return

* ------------------------------------------------------------------------------
* H-bridge and dummy path
* ------------------------------------------------------------------------------
* While both low sides are open only the sink and the dummy path act on ret,
* and a difference of 1 uA between them moves its 30 fF wire load by 33 mV
* a nanosecond. XC5 holds ret through the break delay.
XM10   src      gate_hp ea_p     vss      sg13_hv_nmos w=40u l=0.45u ng=4 as=24p   ad=24p   ps=81.2u pd=81.2u $ 120 ohm with source at 1.5 V
XM11   src      gate_hn ea_n     vss      sg13_hv_nmos w=40u l=0.45u ng=4 as=24p   ad=24p   ps=81.2u pd=81.2u $ matches XM10
XM12   ea_p     gate_lp ret      vss      sg13_hv_nmos w=20u l=0.45u ng=2 as=12p   ad=12p   ps=41.2u pd=41.2u $ 85 ohm, source at ret
XM13   ea_n     gate_ln ret      vss      sg13_hv_nmos w=20u l=0.45u ng=2 as=12p   ad=12p   ps=41.2u pd=41.2u $ matches XM12
XM14   src      gate_dum dummy   vss      sg13_hv_nmos w=40u l=0.45u ng=4 as=24p   ad=24p   ps=81.2u pd=81.2u $ as XM10, same gate load and drop
XR2    dummy    ret     vss      rppd w=1u l=155u b=0                                                        $ 40 kohm, near the driven cell
XC5    ret      vss     cap_cmim w=26u l=26u                                                                 $ 1 pF, holds ret in break before make

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* level shifters
Xshift_php   vdd vss vddd ph_p  php   php_b   exc_shifter_low
Xshift_phn   vdd vss vddd ph_n  phn   phn_b   exc_shifter_low
Xshift_dum   vdd vss vddd dum   dmy   dmy_b   exc_shifter_high
Xshift_pol   vdd vss vddd pol   pls   pls_b   exc_shifter_low
Xshift_rest  vdd vss vddd rest  rst   rst_b   exc_shifter_high
Xcore        vdd vss vddd core_on core_off    exc_core_sense

* non-overlap stage
* Every switch that closes does so one gate after its shifter. A high side or
* the dummy opens one overlap delay later, so the source node never floats.
* A low side closes one break delay after the other has opened.
Xlate_hp     vdd vss php   php_late            exc_delay_overlap
Xlate_hn     vdd vss phn   phn_late            exc_delay_overlap
Xlate_dum    vdd vss dmy   dmy_late            exc_delay_overlap
Xlate_pol    vdd vss pls   pls_late            exc_delay_break
Xhold_hp     vdd vss php   php_late  hold_hp   exc_nor2
Xhold_hn     vdd vss phn   phn_late  hold_hn   exc_nor2
Xhold_dum    vdd vss dmy   dmy_late  hold_dum  exc_nor2
Xhold_pol    vdd vss pls   pls_late  hold_pol  exc_nor2
Xboth_pol    vdd vss hold_pol either_pol       exc_inverter

* drivers
* Without core supply core_on is low, which closes the dummy switch and the ea_p
* low side and raises rst_amp. The high sides and the ea_n low side open.
Xdrive_hp    vdd vss hold_hp  core_off         gate_hp  exc_drive_nor
Xdrive_hn    vdd vss hold_hn  core_off         gate_hn  exc_drive_nor
Xdrive_dum   vdd vss hold_dum core_on          gate_dum exc_drive_nand
Xdrive_ln    vdd vss pls pls_late core_on      ln_b     exc_drive_nand3
Xdrive_ln2   vdd vss ln_b                      gate_ln  exc_drive_inv
Xdrive_lp    vdd vss either_pol core_on        gate_lp  exc_drive_nand
Xdrive_rst   vdd vss rst_b core_on             rst_amp  exc_drive_nand

* wire loads
Cw_src      src      vss 50f
Cw_ea_p     ea_p     vss 30f
Cw_ea_n     ea_n     vss 30f
Cw_ret      ret      vss 30f
Cw_dummy    dummy    vss 20f
Cw_vsol     vsol     vss 20f
Cw_rst_amp  rst_amp  vss 50f
.ends exc
