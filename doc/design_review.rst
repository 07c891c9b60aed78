==============================
gleanfront design review
==============================

1. Result
=========

The plan of the channel was reviewed before any design work by reviewers who
had only the specification and the plan, and a second time later by reading
the plan against the specification. Each fault that could be shown with a
concrete case is listed in the following table with its fix and the bench
that covers it. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - netdc at ff_hot, 417 ohm, 200 mV drive-pair DC, bridge returned to
       vss. The driven terminal falls 0.19 V to 0.28 V below vss, three off
       NMOS switches conduct and add about 8 nA of net DC.
     - serious
     - The bridge low side and the dummy load return through about 40 kohm
       of rppd, which carries the whole excitation and sits near 0.4 V.
     - net_dc_current (netdc, 417 ohm and 21.3 kohm, +200 mV and -200 mV,
       every corner, 10 samples)
   * - R2
     - en drops at c = 64. One unbalanced half period (4.9 nC) stays on the
       double layers, and bursts at 10 Hz give 25 nA to 49 nA of mean DC.
     - serious
     - en low takes effect only after c = 127. Only rst_n aborts at once.
     - sequencer_bench (seq, en dropped at c = 0, 30, 64, 100 and 127,
       whole periods in every burst), and the en test of make test
   * - R3
     - The input pair needs about 4000 um2 a device for flicker, so Cin is
       about 8.4 pF and 16 pF of Cs divides the signal by 1.65. Noise reaches
       19 nV/rtHz to 21 nV/rtHz, or the tail pushes supply to 119 uA.
     - serious
     - Cs = 48 pF, Cf = 6 pF, 32 uA tail inside a 50 uA amplifier.
     - noise (every corner), supply_current (tt)
   * - R4
     - Enabling at ss_cold and 21.3 kohm lifts the sense common mode by
       0.36 V plus 55 mV of double layer, so the inputs reach 1.85 V and the
       pseudo-resistor stack sees 1.3 V.
     - minor
     - Input range 1.4 V to 1.95 V, input pair in its own n-well tied to its
       source, pseudo-resistor R x Cf at least 1 s at 1.35 V.
     - chan and edc at ss_cold, 21.3 kohm
   * - R5
     - With 2 pF of Cf the 3 sigma Cs/Cf ratio error is 0.12 %, which turns
       0.1 V of drive-pair DC into a 0.062 % shift at ff_hot.
     - minor
     - Cf = 6 pF brings the shift near 0.037 %.
     - make edc-mismatch (edc at tt, 10 samples, result recorded)
   * - R6
     - ph falls and dum rises on one clock edge through separate level
       shifters. A skew above 15 ns to 65 ns lets the source node float to
       the cascode limit.
     - minor
     - The exc drivers close the dummy switch before a bridge switch opens
       and open it only after the next one has closed.
     - exc_source_node (chan, source node below 2 V, every corner)
   * - R7
     - With vdd up and vddd at 0 V a cross-coupled shifter keeps a random
       state, so the bridge can drive the cell or both legs can close.
     - minor
     - Every shifter powers up in the idle state.
     - startup (vddd 20 us after vdd)
   * - R8
     - The double layer is off centre for the first 0.1 s of every start.
     - minor
     - None beyond R1, which keeps every terminal above vss. Benches
       measure periods 3 and 4.
     - netdc and edc, which run from reset
   * - R9
     - About 140 transients of 4 ms at 60 s each, and a 128 kHz analog clock
       puts 1024 breakpoints into every run.
     - minor
     - The clock stays in the digital domain of the cosimulated sequencer
       and the time step is bounded.
     - CI time in the README
   * - R10
     - Both low sides closed in idle drive 200 mV of drive-pair DC through
       the cell, about 100 nA.
     - minor
     - rest closes only the low-side switch of ea_p while idle.
     - netdc, chan operating point
   * - S1
     - The netdc plan leaves out the amplifier. Its input capacitance, the
       sense pads and the pads of the outer pair are charged through the cell
       at every edge, which can take the net DC past 10 nA.
     - serious
     - netdc runs the whole channel, amplifier included. It measured
       8.4 nA to 12.0 nA, so the case held, and the return amplifier of D1
       (section 2) removed the term.
     - net_dc_current (every corner, 10 samples), met since D1
   * - S2
     - 200 mV of sense-pair DC at power-up, before Cs has charged, offsets
       each amplifier output by 0.8 V, which clips at 3.0 V. Only the
       pseudo-resistors would remove it, over seconds to minutes.
     - serious
     - A reset switch across each Cf is closed while the channel idles, so
       Cs charges to the electrode DC before the first period. The switches
       are NMOS in the substrate, so no junction on the summing node can
       forward-bias at full output swing.
     - startup_amplifier (startup, uncharged Cs, 200 mV sense-pair DC)
   * - S3
     - A model built only from current, gain, offset and the low-pass time
       constant is a straight line, so the model nonlinearity row reads zero
       whatever the circuit does.
     - serious
     - The model takes the amplifier and buffer transfer curves at
       several output levels and the source current against terminal
       voltage, all from block runs at the same corner.
     - model_nonlinearity (model bench, every corner), from curves of
       nine source points, 13 amplifier levels and 9 buffer levels

2. Review of the first landing
==============================

The landed channel was read as netlists, benches, CI log and one period of
waveform, and a clean clone was run once. The change that answers D1 was then
reviewed again from the specification and the revised plan alone (T1 to T4).
The following table gives each finding with its fix and the run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - netdc at ff_hot, 417 ohm, +200 mV on ea_p. With a fixed return the
       solution steps by the drive-pair DC at every edge, and the charge of
       the sense pads, of the amplifier inputs through Cs and of the outer
       pads crosses the double layers in one direction every period. Net DC
       read 8.4 nA to 12.0 nA.
     - serious
     - A return amplifier in exc drives ret so that the sense common mode
       stays at vsol. The new output pol keeps one low side closed through a
       two-tick dead time, and the low sides change over in its middle,
       break before make.
     - net_dc_current (every corner, 10 samples), the return-loop rows of
       retloop, startup
   * - D2
     - Each release of an exc shifter waited for a 0.2 uA pull-up to charge
       about 60 fF (45 ns to 200 ns), while assertion took a few ns. The
       overlap set the dummy's share of the cell current, and the benches
       needed 100 ns edges, 0.2 us steps and segmented supply ramps.
     - minor
     - Ordinary level shifters with a power-up state, followed by a
       matched non-overlap stage with an overlap near 10 ns. Benches use
       plain supply ramps. Their bridge edges are still 100 ns, because
       ngspice's bridge path stops at 10 ns edges (design notes, section 2;
       bench_edges in the pending list). The netdc cases also run with
       10 ns edges from analog phase sources at every corner.
     - chan at every corner (source node, highest driven terminal), netdc,
       ``make edges`` (doc/runs/edges.txt), the CI time
   * - D3
     - Every Cs and Cf had its top plate on es_p, es_n or an output, so the
       bottom-plate parasitic sat on the summing node. Noise at ff_hot was
       23.9 nV/rtHz on the schematic, and about 1.5 pF more after extraction
       takes it past 25 nV/rtHz.
     - minor
     - Top plates on inp and inn, in the schematic and in the drawn core.
       The schematic must read at most 22.5 nV/rtHz at every corner before
       the core is drawn.
     - noise on the schematic, then noise_extracted on the drawn core
   * - D4
     - The noise and stability operating points came from ngspice's
       transient fallback. At tt the summing nodes sat at 0.27 V while the
       outputs sat at 1.66 V, so the noise figure was judged at a wrong bias.
     - serious
     - Each AC and noise bench prints the summing-node and output
       common-mode voltages, and its figures are withheld when they are out
       of range.
     - noise and stab at every corner
   * - T1
     - ss_cold, 21.3 kohm, +200 mV on ea_p, solution held at vref. The
       driven terminal reaches 1.81 V, and with the loop's overshoot 1.95 V
       to 2.02 V, while a 40/0.45 um switch with 3.0 V on its gate passes
       11.1 uA only below 1.97 V.
     - serious
     - vsol = 1.0 V, derived from vref without loading it. chan, edc and
       netdc print the highest driven terminal and dummy node.
     - the driven-terminal rows at every corner, edc and netdc
   * - T2
     - With rst_amp closed each Cs reaches the held outputs, so the solution
       carries about 111 pF instead of 27 pF and the return loop's pole moves
       from 184 kHz to 45 kHz. A loop with 45 degrees while tracking has
       about 14 degrees in rest.
     - serious
     - Phase margin of at least 45 degrees in both states, at 417 ohm and
       21.3 kohm.
     - return-loop rows of retloop at every corner
   * - T3
     - During each overlap the dummy takes (Vsrc - ret)/Rd, which differs by
       the drive-pair DC between the halves. 45 ns to 200 ns into 40 kohm
       gives 0.9 nA to 4 nA at 200 mV.
     - minor
     - An overlap near 10 ns from the matched non-overlap stage, budgeted as
       4 dVdc t_ov f / Rd.
     - net_dc_current and net_dc_current_stretch
   * - T4
     - The plan counted six phase signals and said that exactly one low side
       is always closed. A bench built from it leaves pol undriven, and break
       before make leaves no low side closed for a few ns.
     - minor
     - Seven phase signals. At most one low side is closed, and none only
       during the break.
     - sequencer_bench (phase table at every tick), chan

3. Review of the second landing
===============================

Every part of the specification had landed when the netlists, benches, post
scripts, model, README, datasheet, design notes and this table were read
against the specification and the plan, with one period of waveform and a
clean-clone run. The following table gives each finding with its fix and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - chan, edc, netdc and offset averaged the second excitation period
       (1.209 ms to 2.209 ms), while the specification defines every
       transistor row over the third and fourth. The shorter window had been
       checked at one resistance and one corner only.
     - serious
     - Every channel bench and the chan deck of the model bench take the
       mean over 2.209 ms to 4.209 ms again. Each also prints its figures
       over the second period under the suffix _p2, and the README sets the
       two side by side at every corner.
     - chan, edc, netdc, offset and model at every corner they run
   * - L2
     - The summing nodes' steady bias in continuous use had never been
       simulated. The steady bench, with the reset opened once and run for
       1000 s, finds them still falling at tt and ss_cold (1.628 V and
       1.499 V, by 15.8 mV and 8.0 mV in the last 500 s), and a deck of
       amp_feedback alone settles at 0.98 V and 1.05 V, outside the input
       range of 1.4 V to 1.95 V. At the ss_hot_high crossing they fall by
       43.1 mV towards 1.337 V. The leak is the gate-edge junction of each
       reset switch on its summing node.
     - serious
     - Open. The steady bench holds the summing nodes to the input range
       with the input pair saturated, with gmin at 1e-18 S. Smaller reset
       switches, shorter pseudo-resistor stacks and a p+ junction to cancel
       the leak were tried (design notes, section 1), and none holds the
       drift row, because no p+ junction of the kit tracks the switch's
       leakage over temperature. 0.3/0.5 um switches put every end point
       inside the range and met every other bench at tt, but not the drift
       row, whose own roundoff floor is about 4 mV at tt.
       summing_node_drift stands in signoff/pending with its best figure.
     - summing_node_low, summing_node_high, input_pair_saturation and
       summing_node_drift (steady, every corner)
   * - L3
     - The stability bench drove the amplifier's sense inputs from ideal
       1.0 V sources through the inner double layers alone. In the channel
       at 21.3 kohm each sense node sees about 10 kohm, while Cs is 3.3 kohm
       near the crossover, so the bench's feedback factor was not the
       channel's.
     - minor
     - The differential and common-mode loops each run at 417 ohm and
       21.3 kohm, driven from the held solution through Rin/2, the inner
       electrode and the 5 pF pads, and each row takes the worse margin.
       The amplifier margin read 85.1, 81.5 and 86.3 degrees at tt, ss_cold
       and ff_hot (84.1, 83.8 and 84.3 before).
     - amplifier_phase_margin and cmfb_phase_margin (stab, every corner)
   * - L4
     - The dummy overlap after the 0.38 pF delay cells had never been
       measured, though the net DC budget rests on it, and a power-up race
       of the ph_p shifter stood open in the design notes only.
     - minor
     - chan prints the overlap at each of the four bridge edges of the
       third period at 21.3 kohm (dum_overlap_c0_ns to
       dum_overlap_c66_ns). The shifter race was mended by the power-up
       presets, and the design notes say so with the run. What the notes
       still leave open stands in signoff/pending.
     - chan at every corner
   * - L5
     - The planted fault aimed at the model, a straight demodulator pair
       that ignores blk, failed model_agreement only because the
       transistors moved. The model's block runs never blank, so the model
       itself stayed as it was.
     - minor
     - A second circuit fault, one CMFB averaging resistor drawn from outp
       in place of outn (tests/faults/cmfb_single_output.patch), bends the
       amplifier block run that the model is fitted from. With the
       4.21 ms chan deck the model's nonlinearity read 1.99, 2.33 and
       0.36 % FS at tt, ss_cold and ff_hot against at most 0.05. The
       blanking fault stays.
     - model_nonlinearity (model, every corner), as a planted fault of
       signoff/gleanfront.toml
   * - L6
     - A channel cost about 41 s per simulated millisecond on one core, and
       the right window roughly doubles the channel benches, netdc's 132
       one-channel transients most of all.
     - serious
     - The cost was traced to the phase edges, where two thirds of a
       channel's time points fall. exc's shifters and gate drivers turn
       with 100 ps edges there, and ngspice holds trtol at 1 for a deck
       with XSPICE devices. chgtol 1e-13, an XSPICE trtol of 2 or 3 and
       reltol 1e-3 each took points out of the edges but stopped a run at
       some corner, and KLU was slower, so the decks keep their settings
       (design notes, section 2). The CI time stays over the 30 min aim
       and is listed as ci_time in signoff/pending.
     - the CI time and each bench's core-minutes, printed by CI and given
       in the README, and doc/runs/cost.txt
   * - L7
     - The records give odd harmonics only (1.2 mV at 1 kHz and 0.28 mV at
       3 kHz), the amplifier's offset of about 1 mV chopped into a square
       wave, and the datasheet called them hold ripple from blanking.
     - minor
     - The datasheet (section 8) explains the tone as the chopped offset
       and says that the ADC averages over whole periods.
     - make spectrum (doc/runs/spectrum.txt)
   * - L8
     - This table listed net DC as unmet, and the design notes gave dem at
       c = 2 and 66 with 58 tracked ticks, where the RTL has c = 3 to 66 and
       57.
     - minor
     - S1 and the design notes say what the design does.
     - sequencer_bench (phase table at every tick)
