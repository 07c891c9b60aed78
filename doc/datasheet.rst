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
with its limit and its value at each corner, from the whole sign-off of
both configurations in the last clean-clone CI run (``.ci/run``, SIGNOFF
PASS for the core, SIGNOFF FAIL for the channel as the README explains).
net_dc_current at ff_hot takes mismatch sample 2 from a rerun of that
sample by ``signoff sim``, because its case 417_pos stopped in the CI run,
and the other 29 samples from the CI run. It is
written by scripts/datasheet_table.tcl with ``make datasheet``. A blank cell
means that the row is not judged at that corner, and mismatch rows give the
range over their samples or the ends of their statistic. The Source column
tells whether a figure comes from transistors (the channel simulates the
extracted amplifier core with the other blocks from their schematics), from
the extracted core alone, from the real-number model, from the sequencer's
RTL or from its routed layout.

.. include:: characteristics.rst

Every transistor row of the channel takes the mean over the third and
fourth excitation periods after reset (2.209 ms to 4.209 ms of the
benches, where the first count falls at 207 us), and the highest node
voltages are taken over the whole run after reset.

The noise rows are .noise estimates of the amplifier in its tracking phase,
loaded by the demodulator and the buffer, because ngspice has no periodic
noise analysis. Stretch rows gate nothing. The net DC figures carry about
+-2 nA of numerical error from the time step (design notes, section 2).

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

Every figure below is drawn by ``make datasheet`` with the gnuplot scripts
in doc/plots, from the run folders of the whole sign-off of the channel in
the last clean-clone CI run, except the drawn core, which comes from the
GDS of ``make build``.

Figure 1 gives the channel's transfer at tt. The model's points are the 11
conductivities from 47 to 2400 uS/cm, and the transistor points at 417 ohm,
5 kohm and 21.3 kohm come from the chan deck that the model bench runs
itself. The two agree within 0.003 % of full scale at tt.

.. figure:: transfer.png

   Figure 1. Output against segment resistance at tt, from the model bench
   of the channel's sign-off (``signoff run signoff/gleanfront.toml``,
   spec/model/tt). Model points from the real-number model, circles from
   transistors with the amplifier core extracted.

In Figure 2 the amplifier output swings to +1.728 V and -1.733 V, the
demodulator output holds near 1.726 V with the switching kicks at the ends
of each blanking window, and out_p - out_n moves by about 5 mV over the
period. The amplifier's own offset of about 2.3 mV at its output makes the
two half periods unequal, the demodulator turns that into a square wave,
and the hold filter follows it. Its mean over whole periods is zero.

.. figure:: period.png

   Figure 2. The third excitation period at 21.3 kohm and tt, from the chan
   bench of the channel's sign-off (spec/chan/tt, transistors, amplifier core
   extracted).

Figure 3 is a .noise estimate of the amplifier in its tracking phase, and
its value at 1 kHz is the figure of the noise row at tt (19.35 nV/rtHz).

.. figure:: noise.png

   Figure 3. Input-referred noise density at tt, a .noise estimate, from the
   noise bench of the channel's sign-off (spec/noise/tt, transistors,
   amplifier core extracted).

Figure 4 shows the active area, gate poly, MIM capacitors and TopMetal2 of
the drawn amplifier core. The capacitor array of 16 Cs and 2 Cf units of
6 pF in a ring of 22 dummy units lies above the common-centroid input quad
and its dummies.

.. figure:: layout.png

   Figure 4. Drawn amplifier core, from build/layout/amp_core.gds of
   ``make build`` (drawn layout, boxes written by layout/boxes.py).

8. Real-number model
====================

The model (model/gf_model.sv, one module a block) runs in Icarus on the
sequencer's own RTL, with a time step of 31.25 ns on which every phase edge
falls. Its parameters are tables fitted at each corner from three block
decks, which the model bench runs before the model. The following table
gives the equations of each block and the deck behind its table.

===========  ====================================================================  ============
Block        Equation                                                              Block deck
===========  ====================================================================  ============
exc          i = I(v_term) while ph_p, -I(v_term) while ph_n, 0 in dead time       model_exc.sp
cell         v_sense = i Rin, v_term = vsol + abs(i) (Rseg + Rin/2) + v_dl         model_exc.sp
amp          v_amp = A(v_sense - v_sense at reset release)                         model_amp.sp
demod        v_dem = +-v_amp by dem, open while blk                                none
buf          dv_hold/dt = (v_dem - v_hold)/tau while tracking, out = B(v_hold)     model_buf.sp
===========  ====================================================================  ============

I is the excitation current at nine cell sizes from 100 ohm to 40 kohm, A
the amplifier's output at 13 solution voltages up to +-0.25 V through the
inner double layers, and B the followers' output at nine levels from
-0.2 V to 2.0 V, each interpolated linearly. vsol and tau are fitted from
the same decks. The outer double layers (100 nF and 1 Mohm) are integrated
in the cell.

The following table gives the model's records (``make transfer``, ``make
calibration`` and ``make spectrum``), each fitted from the block decks at
its corners (transistors, amplifier core extracted) and written under
doc/runs with its command.

============================================  =========  =========  =========
Record                                        tt         ss_cold    ff_hot
============================================  =========  =========  =========
Output at 47 uS/cm (V)                        1.7235     1.9127     1.5618
Nonlinearity, 11 points (% FS)                0.0037     0.0052     0.0026
Gain found by the calibration, of 8 x 10 uA   1.0125     1.1237     0.9176
Largest tone at 21.3 kohm, 1 kHz (dBFS)       -63.2
============================================  =========  =========  =========

The calibration on the 47 and 2400 uS/cm points removes the channel's gain
and offset, so its largest residual at the other points equals the
nonlinearity above. The 1 kHz tone and the odd harmonics after it (1.2 mV
at 1 kHz and 0.28 mV at 3 kHz) are the amplifier's own output offset of
about 1 mV in the model's amplifier table at tt. The demodulator turns it
into a square wave at the excitation frequency,
which the 63 us pole of the hold filter barely attenuates. The ADC must
therefore average the output over whole excitation periods, over which the
square wave cancels and the offset stays out of the reading.
