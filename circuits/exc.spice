* ==============================================================================
* exc.spice  switched excitation current source and H-bridge
* ==============================================================================

* ------------------------------------------------------------------------------
* Level shifter
* ------------------------------------------------------------------------------
* The pull-up is a sub-uA current source that draws only while the input is
* high, and the output stays defined with the core supply off. The slow rise of
* node sense delays every release by about 45 ns while assertion passes in a few
* ns, which gives the make-before-break overlap. With its wire load the rise
* takes about 200 ns.
.subckt exc_shifter vdd vss pmirror in out out_b
XM1    sense  in      vss    vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ wins over pull-up at 1.08 V input
XM2    sense  pmirror vdd    vdd  sg13_hv_pmos w=0.5u l=4u    ng=1 as=0.3p  ad=0.3p  ps=2.2u  pd=2.2u  $ 1/16 of mirror unit, 0.2 uA
XM3    out    sense   vss    vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ small load on sense
XM4    out    sense   vdd    vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ small load on sense
XM5    out_b  out     vss    vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.6p  ad=0.6p  ps=3.2u  pd=3.2u  $ minimum, restores edge
XM6    out_b  out     vdd    vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=1.2p  ad=1.2p  ps=5.2u  pd=5.2u  $ balanced with XM5

* wire loads
Cw_sense    sense    vss 20f
Cw_out      out      vss 20f
Cw_out_b    out_b    vss 20f
.ends exc_shifter

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
.subckt exc_inverter vdd vss in out
XM1    out    in      vss    vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=1.2p  ad=1.2p  ps=5.2u  pd=5.2u  $ few ns into switch gate
XM2    out    in      vdd    vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ few ns into switch gate
.ends exc_inverter

.subckt exc_nand2 vdd vss a b out
XM1    out    a       stack  vss  sg13_hv_nmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ series pair, doubled
XM2    stack  b       vss    vss  sg13_hv_nmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ series pair, doubled
XM3    out    a       vdd    vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ as inverter pull-up
XM4    out    b       vdd    vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ as inverter pull-up
.ends exc_nand2

.subckt exc_nand3 vdd vss a b c out
XM1    out    a       upper  vss  sg13_hv_nmos w=6u   l=0.45u ng=1 as=3.6p  ad=3.6p  ps=13.2u pd=13.2u $ series triple, tripled
XM2    upper  b       lower  vss  sg13_hv_nmos w=6u   l=0.45u ng=1 as=3.6p  ad=3.6p  ps=13.2u pd=13.2u $ series triple, tripled
XM3    lower  c       vss    vss  sg13_hv_nmos w=6u   l=0.45u ng=1 as=3.6p  ad=3.6p  ps=13.2u pd=13.2u $ series triple, tripled
XM4    out    a       vdd    vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ as inverter pull-up
XM5    out    b       vdd    vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ as inverter pull-up
XM6    out    c       vdd    vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=2.4p  ad=2.4p  ps=9.2u  pd=9.2u  $ as inverter pull-up
.ends exc_nand3

* ------------------------------------------------------------------------------
* Excitation block
* ------------------------------------------------------------------------------
.subckt exc vdd vss vddd ib_exc ph_p ph_n dum rest ea_p ea_n rst_amp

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

* ------------------------------------------------------------------------------
* H-bridge and dummy path
* ------------------------------------------------------------------------------
* The return resistor lifts ret to about 0.4 V, so every off switch sees a
* negative gate-source voltage and leaks very little when hot.
XM10   src      gate_hp ea_p     vss      sg13_hv_nmos w=40u l=0.45u ng=4 as=24p   ad=24p   ps=81.2u pd=81.2u $ 120 ohm with source at 1.5 V
XM11   src      gate_hn ea_n     vss      sg13_hv_nmos w=40u l=0.45u ng=4 as=24p   ad=24p   ps=81.2u pd=81.2u $ matches XM10
XM12   ea_p     gate_lp ret      vss      sg13_hv_nmos w=20u l=0.45u ng=2 as=12p   ad=12p   ps=41.2u pd=41.2u $ 85 ohm, source at ret
XM13   ea_n     gate_ln ret      vss      sg13_hv_nmos w=20u l=0.45u ng=2 as=12p   ad=12p   ps=41.2u pd=41.2u $ matches XM12
XM14   src      gate_dum dummy   vss      sg13_hv_nmos w=10u l=0.45u ng=1 as=6p    ad=6p    ps=21.2u pd=21.2u $ small drop against dummy load
XR2    dummy    ret     vss      rppd w=1u l=155u b=0                                                        $ 40 kohm, src near 0.8 V
XR3    ret      vss     vss      rppd w=1u l=155u b=0                                                        $ 40 kohm, ret near 0.4 V

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* level shifters
Xshift_php   vdd vss pmirror ph_p  php     php_b    exc_shifter
Xshift_phn   vdd vss pmirror ph_n  phn     phn_b    exc_shifter
Xshift_dum   vdd vss pmirror dum   dummy_on dum_b   exc_shifter
Xshift_rest  vdd vss pmirror rest  rest_on rest_b   exc_shifter
Xshift_core  vdd vss pmirror vddd  core_on core_off exc_shifter

* drivers
* Without core supply core_on is low, which closes the dummy switch and the ea_p
* low side and raises rst_amp. The bridge inputs read low and stay open.
Xdrive_hp    vdd vss php_b                 gate_hp  exc_inverter
Xdrive_ln    vdd vss php_b                 gate_ln  exc_inverter
Xdrive_hn    vdd vss phn_b                 gate_hn  exc_inverter
Xdrive_lp    vdd vss phn_b rest_b core_on  gate_lp  exc_nand3
Xdrive_dum   vdd vss dum_b core_on         gate_dum exc_nand2
Xdrive_rst   vdd vss rest_b core_on        rst_amp  exc_nand2

* wire loads
Cw_src      src      vss 50f
Cw_ea_p     ea_p     vss 30f
Cw_ea_n     ea_n     vss 30f
Cw_ret      ret      vss 30f
Cw_rst_amp  rst_amp  vss 50f
.ends exc
