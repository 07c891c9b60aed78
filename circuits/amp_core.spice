* ==============================================================================
* amp_core.spice  amplifier input pair and capacitor array
* ==============================================================================
.subckt amp_core vss tail foldn foldp inp inn es_p es_n outp outn

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Each device is two halves on the diagonals of a common-centroid quad. The
* 25 um fingers keep every part of the pair within 13 um of its well ring.
XM1    foldn  inp    tail   tail sg13_hv_pmos w=800u  l=2.5u ng=32 as=160p  ad=152p  ps=863u  pd=812u $ half of 1600 um, 4000 um2 for flicker
XM2    foldp  inn    tail   tail sg13_hv_pmos w=800u  l=2.5u ng=32 as=160p  ad=152p  ps=863u  pd=812u $ matches XM1
XM3    foldp  inn    tail   tail sg13_hv_pmos w=800u  l=2.5u ng=32 as=160p  ad=152p  ps=863u  pd=812u $ matches XM1
XM4    foldn  inp    tail   tail sg13_hv_pmos w=800u  l=2.5u ng=32 as=160p  ad=152p  ps=863u  pd=812u $ matches XM1

* row-end dummies
XM5    tail   tail   tail   tail sg13_hv_pmos w=50u   l=2.5u ng=2  as=15p   ad=9.5p  ps=62u   pd=51u  $ edge fingers see the same neighbours
XM6    tail   tail   tail   tail sg13_hv_pmos w=50u   l=2.5u ng=2  as=15p   ad=9.5p  ps=62u   pd=51u  $ matches XM5
XM7    tail   tail   tail   tail sg13_hv_pmos w=50u   l=2.5u ng=2  as=15p   ad=9.5p  ps=62u   pd=51u  $ matches XM5
XM8    tail   tail   tail   tail sg13_hv_pmos w=50u   l=2.5u ng=2  as=15p   ad=9.5p  ps=62u   pd=51u  $ matches XM5

* ------------------------------------------------------------------------------
* Capacitor array
* ------------------------------------------------------------------------------
* The top plate (first terminal) of every unit sits on a summing node, so the
* bottom plate's parasitic is driven from es_p, es_n or an output and adds
* nothing to the noise gain.
XC1    inp    es_p   cap_cmim w=63.2u l=63.2u          $ 6 pF unit, Cs = 48 pF
XC2    inp    es_p   cap_cmim w=63.2u l=63.2u          $ matches XC1
XC3    inp    es_p   cap_cmim w=63.2u l=63.2u          $ matches XC1
XC4    inp    es_p   cap_cmim w=63.2u l=63.2u          $ matches XC1
XC5    inp    es_p   cap_cmim w=63.2u l=63.2u          $ matches XC1
XC6    inp    es_p   cap_cmim w=63.2u l=63.2u          $ matches XC1
XC7    inp    es_p   cap_cmim w=63.2u l=63.2u          $ matches XC1
XC8    inp    es_p   cap_cmim w=63.2u l=63.2u          $ matches XC1
XC9    inn    es_n   cap_cmim w=63.2u l=63.2u          $ matches XC1
XC10   inn    es_n   cap_cmim w=63.2u l=63.2u          $ matches XC1
XC11   inn    es_n   cap_cmim w=63.2u l=63.2u          $ matches XC1
XC12   inn    es_n   cap_cmim w=63.2u l=63.2u          $ matches XC1
XC13   inn    es_n   cap_cmim w=63.2u l=63.2u          $ matches XC1
XC14   inn    es_n   cap_cmim w=63.2u l=63.2u          $ matches XC1
XC15   inn    es_n   cap_cmim w=63.2u l=63.2u          $ matches XC1
XC16   inn    es_n   cap_cmim w=63.2u l=63.2u          $ matches XC1
XC17   inp    outn   cap_cmim w=63.2u l=63.2u          $ one unit, Cf = 6 pF, gain of 8
XC18   inn    outp   cap_cmim w=63.2u l=63.2u          $ matches XC17

* dummy units
XC19   vss    vss    cap_cmim w=63.2u l=63.2u          $ ring of dummy units, same etch as the active ones
XC20   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC21   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC22   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC23   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC24   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC25   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC26   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC27   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC28   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC29   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC30   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC31   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC32   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC33   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC34   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC35   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC36   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC37   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC38   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC39   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
XC40   vss    vss    cap_cmim w=63.2u l=63.2u          $ matches XC19
.ends amp_core
