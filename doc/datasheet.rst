=====================
gleanfront datasheet
=====================

1. Description
==============

gleanfront is the analog front end of a four-electrode conductivity cell,
built on IHP SG13G2 from sg13_hv devices. It converts the solution resistance
of the cell into a differential DC voltage for the chip ADC, over 47 to
2400 uS/cm (417 ohm to 21.3 kohm with a cell constant of 1 cm^-1).

A 10 uA current, mirrored from the bias block, is switched through the outer
electrodes by an H-bridge at 1 kHz. The inner electrodes reach a fully
differential amplifier with a gain of 8 through coupling capacitors, so the
DC potentials of the electrodes are blocked ahead of the amplifier. A return
amplifier holds the common mode of the inner pair at 1.0 V. A switch
demodulator rectifies the amplified square wave in step with the excitation
and holds its output while the double layer and the amplifier settle after
each edge. Its output is low-pass filtered and buffered differentially onto
out_p and out_n. The amplifier's own offset and flicker noise are chopped
away by the same demodulation that brings the cell signal to DC.

Full scale is 8 x 10 uA x 21.3 kohm, 1.70 V differential. A SystemVerilog
sequencer on the 1.2 V core supply divides a 128 kHz clock into the seven
phase signals. The analog blocks run from a 3.0 V to 3.6 V supply between
0 C and 70 C.

2. Block diagram
================

The channel is built from five analog blocks and the phase sequencer, as
shown below.

::

    vref --> [bias] --i--> [exc] ==H-bridge==> ea_p, ea_n  (outer electrodes)
                |                               cell
                +--i--> [amp] <==Cs== es_p, es_n  (inner electrodes)
                |          |outp,outn
                +--i--> [buf] <== [demod] <==+
    es_p, es_n --> [exc] return amplifier holds the sense common mode at 1.0 V
    clk 128 kHz --> gf_seq (1.2 V) --> ph_p ph_n dum pol rest (exc), dem blk (demod)
    [buf] ==> out_p, out_n --> chip ADC

3. Pins
=======

The following table lists the ports of the top subcircuit gleanfront
(circuits/gleanfront.spice). The phase inputs are driven by gf_seq at the
core supply, and each block that receives them carries its own level
shifters.

======  ==============  ======  ==========================================================
Pin     Direction       Domain  Function
======  ==============  ======  ==========================================================
vdd     supply          vdd     Analog supply, 3.0 V to 3.6 V
vss     ground                  Ground of both supplies
vddd    supply          vddd    Core supply of the phase inputs, 1.2 V (1.08 V to 1.32 V)
vref    analog input    vdd     1.2 V reference, sets every bias current through rppd
ph_p    digital input   vddd    High side of ea_p closed, excitation into ea_p
ph_n    digital input   vddd    High side of ea_n closed, excitation into ea_n
dum     digital input   vddd    Dead time, excitation into the dummy load
pol     digital input   vddd    Low side of ea_n closed when high, of ea_p when low
rest    digital input   vddd    Amplifier reset closed
dem     digital input   vddd    Demodulator straight when high, swapped when low
blk     digital input   vddd    Demodulator open, output held
ea_p    analog output   vdd     Outer electrode, excitation current
ea_n    analog output   vdd     Outer electrode, excitation current
es_p    analog input    vdd     Inner electrode, capacitively coupled sense input
es_n    analog input    vdd     Inner electrode, capacitively coupled sense input
out_p   analog output   vdd     Buffered demodulated output, positive side
out_n   analog output   vdd     Buffered demodulated output, negative side
======  ==============  ======  ==========================================================

4. Timing
=========

The sequencer counts c = 0 to 127 at 128 kHz, so one excitation period is
1 ms. The following table gives the ticks at which each output is high. No
demodulator control moves on a clock edge that moves the bridge.

======  ==========================================
Output  High for
======  ==========================================
ph_p    c = 2 to 63
ph_n    c = 66 to 127
dum     c mod 64 = 0 and 1, and while idle
pol     c = 1 to 64
rest    while idle
dem     c = 3 to 66
blk     c mod 64 = 63 and 0 to 5, and while idle
======  ==========================================

The low sides change over at c = 1 and c = 65, in the middle of the dead
time. pol high closes the low side of ea_n, and pol low (also while idle)
closes that of ea_p.

5. Electrical characteristics
=============================

The following table gives every row of the channel's sign-off
(signoff/gleanfront.toml) and of the drawn core's (signoff/amp_core.toml)
with its limit and its value at each corner. It was written by
scripts/datasheet_table.tcl, with the command given in its first lines, from
a run of the chan, noise, stab, retloop and startup benches at the corners
of their rows
(``signoff sim signoff/gleanfront.toml chan noise stab retloop startup -j 1
--out build/datasheet_channel``) and a whole ``signoff run
signoff/amp_core.toml``, which ended in SIGNOFF PASS. The edc, netdc and
offset benches were not part of that run, so their rows read "not measured"
here until the table is made from a whole sign-off of the channel. A blank
cell means that the row is not judged at that corner. Mismatch
rows give the range over their samples, or the ends of their statistic.
The Source column tells whether a figure comes from transistors (the
channel simulates the extracted amplifier core with the other blocks from
their schematics), from the extracted core alone, from the real-number
model, from the sequencer's RTL or from its routed layout.

.. include:: characteristics.rst

The noise rows are .noise estimates of the amplifier in its tracking phase,
loaded by the demodulator and the buffer, because ngspice has no periodic
noise analysis. The real-number model, the sequencer bench and the
sequencer's flow are not built yet, so their rows are not measured.

6. Bench cell
=============

The characteristics are simulated with the bench cell and supplies of the
following table (benches/cell.spice and benches/channel.spice). The cell is
part of the testbench, not of the IP, and its resistors are noiseless.

=====================  ===========================================================
Element                Value
=====================  ===========================================================
Solution segments      Three in series, each K_cell/sigma with K_cell = 1 cm^-1
                       (417 ohm to 21.3 kohm)
Outer electrodes       100 nF double layer in parallel with 1 Mohm, each
Inner electrodes       20 nF double layer in parallel with 5 Mohm, each
Electrode DC           In series with each double layer, 0 V unless stated
Electrode pads         5 pF to vss on each of the four electrodes
vref                   1.2 V through 10 kohm
vdd, vddd              Through 1 ohm each, 200 pF of decoupling on vdd
Outputs                5 pF on out_p and on out_n
=====================  ===========================================================

7. Typical performance curves
=============================

Every figure below is drawn by ``make plots`` with the gnuplot scripts in
doc/plots. In Figure 1 the amplifier output swings to about +-1.73 V, the
demodulator output sits at 1.726 V with the switching kicks at the ends of
each blanking window, and out_p - out_n moves between 1.7228 V and
1.7280 V over the period.

.. figure:: period.png

   Figure 1. The second excitation period at 21.3 kohm and tt, from the
   chan run of ``signoff sim signoff/gleanfront.toml chan --corner tt -j 1
   --out build/chan_plot`` (transistors, amplifier core extracted).

Figure 2 is a .noise estimate of the amplifier in its tracking phase, and
its value at 1 kHz (19.35 nV/rtHz) is the figure of the noise row at tt.

.. figure:: noise.png

   Figure 2. Input-referred noise density at tt, a .noise estimate, from the
   noise run of ``signoff sim signoff/gleanfront.toml noise --corner tt -j 1
   --out build/noise_plot`` (transistors, amplifier core extracted).

The channel transfer, the model's output against the segment resistance at
its 11 points with the transistor points marked, will be drawn into
doc/transfer.png from the model's sweep. The model is not built yet, so the
curve is not measured yet and is not shown.

Figure 3 shows the active area, gate poly, MIM capacitors and TopMetal2 of
the drawn amplifier core. The capacitor array of 16 Cs and 2 Cf units of
6 pF in a ring of 22 dummy units lies above the common-centroid input quad
and its dummies.

.. figure:: layout.png

   Figure 3. Drawn amplifier core, from build/layout/amp_core.gds of
   ``make build`` (drawn layout, boxes written by layout/boxes.py).
