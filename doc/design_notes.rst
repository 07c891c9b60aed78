=======================
gleanfront design notes
=======================

1. Circuit failures
===================

Each failure met while the blocks were designed is listed in the following
table with its cause and the fix that was made. Its figures come from block
decks at tt on the schematic, which are not kept in the project, except where
a bench is named. The bench figures come from the schematic as well.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Block
     - Failure
     - Cause
     - Fix
   * - amp
     - Input noise of 26 nV/rtHz at 1 kHz.
     - Flicker noise of the short NMOS folding sinks.
     - Fixed sinks of 30 um length carry 18 uA and only 2 uA is under CMFB
       control, which gives 20.9 nV/rtHz.
   * - amp
     - The output common mode wandered from 1.71 V to 1.94 V with a large
       square wave.
     - The differential-pair CMFB ran out of linear range at full swing.
     - Resistive averaging (two 4 Mohm rppd) into one error pair. The load
       costs about 0.9 % of gain.
   * - amp
     - The gain drops to about 4 within tens of microseconds of a large
       input step, and the output mean drifts by 110 mV (startup bench,
       21.3 kohm with 200 mV of sense-pair DC).
     - The reset switches were PMOS with the well tied to the output. When
       the output swings 0.5 V below the summing node, the drain junction on
       the summing node conducts and discharges Cf.
     - NMOS reset switches in the substrate. Their junctions stay reverse
       biased at any swing, and the startup bench now reads 0.3 mV.
   * - bias
     - netdc mismatch samples 2, 5 and 6 at tt stopped with a time step too
       small near 5 us in the plain supply ramp.
     - The start node of the start-up had only junctions on it. In sample 6
       it sat 0.3 V below ground early in the ramp, then rose to 0.3 V
       within 0.4 us, and the run stopped there at vdd = 1.33 V.
     - A 96 fF MIM capacitor on the start node and a kick device 4 um
       long. Samples 1, 2, 5 and 6 then passed the ramp, and 1, 2 and 6 ran
       to the end (2.44 nA, 4.14 nA and 2.65 nA).
   * - buf
     - Both followers railed at vdd.
     - The input gates were swapped, which made the loops positive.
     - Gates exchanged.
   * - buf
     - 36 degrees of margin on the NMOS-input follower.
     - A 20 kohm Miller zero resistor left the zero in the right half plane.
     - About 50 kohm, giving 64 degrees.
   * - demod
     - With vddd at 0 V the low node of a level shifter floated to 0.6 V
       and drew 7.4 uA at ff_hot.
     - The cross-coupled pull-ups had nothing holding the low side.
     - Weak NMOS keepers make the latch fully static.
   * - exc
     - netdc mismatch sample 1 at tt stopped with a time step too small at
       the first pol edge (217 us).
     - Not isolated. While both low sides are open, only the sink and the
       dummy path act on ret, which had a 30 fF wire load.
     - A 1 pF MIM capacitor on ret, together with the bias fix. Sample 1 then
       ran to the end. Which of the two fixes carried it was not separated.
   * - exc
     - With both fixes, netdc sample 5 at tt stopped with a time step too
       small at 28.5 us, at the out_b node of the ph_p shifter.
     - The ph_p shifter of that channel came up in the wrong state and was
       still flipping at vddd = 0.83 V to 0.90 V, when the core supply sense
       flipped as well, so the two latches raced. Its input rose to 0.07 V
       on the pull-up current through the 2 kohm routing of the bench, which
       ate into the margin between the two. Every channel deck takes steps
       of about 50 ps between 27 us and 29 us.
     - Mended by the power-up presets of section 2: every shifter of exc
       and demod starts in the state that its input holds in reset, and the
       core supply sense no longer latches, so no shifter flips while vddd
       ramps. Every channel run of the clean-clone CI with the measurement
       window of the specification (132 netdc, 30 edc, 31 offset and the
       chan and model decks) ran through both ramps.
   * - exc
     - The two half periods carried unequal charge in the first block test.
     - The inner electrodes of the test cell were tied to ground and
       leaked cell current.
     - Test cell corrected. The block itself was not changed.
   * - exc
     - With vdd up and vddd at 0 V each shifter output inverter sat at
       mid-rail, and the channel drew 460 uA.
     - The released side of each cross-coupled shifter floated near 1.3 V.
     - Weak NMOS keepers make every shifter latch static.
   * - exc
     - At power-up the dummy switch opened while vddd was still at 0.62 V,
       and the source node rose to vdd.
     - The core supply sense turned at a lower vddd than the shifters did.
     - The sense is a latch like the shifters with half their input width,
       so it turns near 0.9 V, about 80 mV to 110 mV above every shifter at
       each corner.
   * - exc
     - The core supply sense sat at 2.5 V with vddd present, and its output
       inverter drew about 60 uA.
     - Its 1 um input device could not overpower a 1/1 um pull-up at 1.2 V.
     - Pull-ups of every latch lengthened to 2 um and the sense input
       widened to 2 um.
   * - exc
     - The dummy overlap was 7 ns, shorter than the 10 ns of the plan.
     - A 0.15 pF delay capacitor gave 3.5 ns on top of the 3 ns latch release.
     - 0.38 pF in each overlap delay cell. chan now measures the overlap
       at each of the four bridge edges: 27 ns at tt and ff_hot and 26 ns
       at ss_cold, equal at the four edges, with the bench's 100 ns phase
       edges. That is longer than planned, and its net DC term is 0.54 nA
       at 200 mV.
   * - amp
     - Noise of 23.9 nV/rtHz at ff_hot on the schematic, against the 22.5
       nV/rtHz that leaves margin for the drawn core.
     - Flicker noise of the folding sinks, the CMFB sinks and the PMOS load
       sources.
     - Folding sinks 420/60 um, CMFB sinks and loads 4/32 um, load sources
       232/16 um, at the same currents. The noise bench reads 22.04
       nV/rtHz at ff_hot.
   * - amp
     - An isolated 0.5/10 um pseudo-resistor stack drops more than 0.7 V
       while it sources 1 fA, so the summing nodes' steady bias depends on
       junction leakage.
     - The stack's resistance rises steeply at such currents. The leak is
       the source junction of the reset switch on each summing node, and in
       the kit's model most of it is the junction along the gate edge, which
       scales with the switch width and has a low activation energy. The
       4/0.5 um switch sinks 0.89 fA at 0 C, 2.6 fA at 27 C and 15.7 fA at
       70 C (at 1.5 V, 1.65 V and 1.8 V).
     - Open. The steady bench opens the reset once and holds the amplifier for
       1000 s. At ff_hot the summing nodes settle at 1.784 V, 45 mV below the
       outputs. At tt and ss_cold they are still falling at the end, at 1.628
       V and 1.499 V, by 15.8 mV and 8.0 mV in the last 500 s. In a 2000 s run
       at ss_cold, gmin of 1e-12 S instead of 1e-18 S moved no printed digit.
       A deck of amp_feedback alone, with its outputs held and 1 fF on each
       summing node, settles at 0.98 V at tt and 1.05 V at ss_cold. With a
       2/2 um stack and no switches ss_cold sits 2 mV below the outputs.
       With the switches, ss_cold reaches 1.18 V with a 2/2 um stack, 1.24 V
       with one 2/2 um pair, 1.33 V with a 2/1 um stack, 1.47 V with one
       4/1 um pair and 1.44 V with a 2/2 um stack and 1/0.5 um switches.
       None of these has been checked for R Cf, droop at full swing and
       noise.

       The ss_hot_high crossing is worse than any locked corner. There the
       steady bench reads 1.692 V, falling by 43.1 mV in the last 500 s, and
       the deck of amp_feedback alone settles at 1.337 V.

       With the stack kept, 0.3/0.5 um switches sink 0.093 fA, 0.38 fA and
       2.9 fA at the same points. The deck of amp_feedback alone then
       settles at 1.617 V at tt, 1.439 V at ss_cold and 1.769 V at
       ss_hot_high. The steady bench reads 1.654 V and 5.65 mV at tt, 1.509
       V and 3.57 mV at ss_cold, 1.822 V and 0.06 mV at ff_hot, 1.804 V and
       11.9 mV at ss_hot_high, and 1.511 V and 2.68 mV at ss_cold_passives,
       so the drift row still fails. At tt the startup, stab, noise,
       retloop, chan and nominal offset benches met every row with these
       switches (noise 19.35 nV/rtHz, amplifier and CMFB phase margins 81.1
       deg and 86.1 deg against 85.1 deg and 79.3 deg, full scale 1.72532 V,
       linearity 0.00144 %). A stack of 0.5/5 um, 0.5/2.5 um or 0.5/1 um
       devices with these switches read 4.83 mV, 3.47 mV and 0.95 mV at tt,
       and the 0.5/1 um stack 2.97 mV at ss_cold.

       A matched p+ junction cannot cancel the leak, because every p+
       junction of the kit rises far faster with temperature. An off
       0.3/0.5 um PMOS with gate and well at vdd sources 0.053 fA, 0.43 fA
       and 26.9 fA, and the kit's dpantenna diode about 3.5 fA per 100 um2
       at 70 C and less than 0.015 fA at 27 C. With that PMOS across each
       summing node and the small switches, ff_hot ran up to 2.056 V. With
       the PMOS placed between output and summing node instead, so that only
       one gate edge faces the summing node, ff_hot settles at 1.928 V,
       but the ss_hot_high crossing reaches 1.936 V and still rises by 34.7
       mV in the last 500 s, and the drift reads 4.70 mV at tt and 3.40 mV
       at ss_cold. The circuit is not changed. Below about 4 mV the drift
       row also reads the bench's own roundoff (see section 2).
   * - amp_core
     - Magic's cap_cmim generator clamped the unit at 30 um.
     - A limit of the kit's Magic generator.
     - The layout script calls the kit's own cap_cmim_draw procedure for
       the 63.2 um unit.
   * - amp_core
     - The generated input devices shorted their own source and drain
       straps.
     - The generator's Metal2 covered every finger.
     - The devices are generated with viasrc 0, viadrn 0 and viagate 0, and
       the script draws its own straps.
   * - amp_core
     - LVS found four stray gate nets.
     - A Metal2 strap to the dummy gates stopped short of its via.
     - Strap extended, so every dummy gate sits on tail.
   * - amp_core
     - The extraction left 0.2 pF to 0.3 pF on each summing node to a
       floating substrate.
     - The core had no substrate tie.
     - A substrate tie on vss beside the array.
   * - exc
     - chan at tt stopped with a time step too small at 28.6 us, while vddd
       ramps and the shifters and the core supply sense turn, at the node
       between the series pull-ups of the high-side driver.
     - That node floats with only junction capacitance while both pull-ups
       are off. The capacitors added on the bias start node and on ret had
       moved the step history onto it.
     - 10 fF and 20 fF wire loads on the series nodes of the NOR gates and
       drivers. The same deck then ran past the ramp. A 100 us vddd ramp
       instead still stopped, at 97 us.
   * - gf_seq
     - The channel stopped converging when demodulator and bridge controls
       moved on the same clock edge.
     - Not isolated. Runs with the two sets of controls on separate edges
       passed, and the later simulation fixes of section 2 apply as well.
     - blk rises one tick before each bridge edge (c = 63 and 127) and dem
       turns one tick after it (c = 2 and 66), 58 tracked ticks a half. With
       the two-tick dead time that followed (D1 of the design review) the
       bridge edges moved to c = 2 and 66, so dem now turns at c = 3 and 67
       and blk covers c mod 64 = 63 and 0 to 5, which leaves 57 tracked ticks
       a half.

2. Simulation failures
======================

These failures come from the simulator and the benches, not from the
circuits. They are recorded because each one shaped the benches.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix or status
   * - The sequencer outputs read 0 at the operating point.
     - d_cosim starts every output at 0 and Icarus sees rst_n only at the
       first clock edge.
     - dum, rest and blk are forced high by digital gates while rst_n is low.
   * - "time reversal in Icarus Shim VPI" at the first phase edges.
     - d_cosim cut back an analog step after it had run Icarus through it.
     - The sequencer's outputs leave 2 us after each clock edge, which is
       more than the largest analog step.
   * - A second d_cosim instance got no ports, and a run after ``reset``
       got no phases.
     - Icarus runs once in an ngspice process and can't be restarted.
     - One sequencer drives all channels of a bench side by side.
   * - The plain operating point fails, and a transient operating point
       leaves the amplifier unsettled.
     - The pseudo-resistors and the held demodulator nodes have almost no
       DC path.
     - Every channel bench starts from zero (``uic``) with vdd ramped over
       10 us, vddd 20 us later, and idles in reset until 200 us.
   * - "Timestep too small" during the supply ramp, near vdd = 1.3 V, in
       some mismatch samples.
     - The bias start-up kick is a fast regenerative event, and with steps
       of 0.5 us ngspice could not follow it. Which sample failed changed
       with the step history.
     - Each supply ramp is cut into 100 segments, which holds the step
       below 0.1 us while the bias starts. The sense node and both outputs
       of each exc level shifter got their 20 fF wire loads, without which
       some mismatch samples stopped at a phase edge.
   * - "Timestep too small" at phase edges after 0.2 ms to 3 ms.
     - Several causes together: the forward-biased reset-switch junctions
       of the amplifier (see section 1), bridge edges of 1 ns, and Gear
       integration.
     - NMOS reset switches, bridge edges of 100 ns into 2 kohm, trapezoidal
       integration, 200 pF of chip decoupling on the bench vdd and a 0.25 us
       largest step. With 0.5 us the ff_hot channel still failed. The 100 ns edges are slower
       than the 1 ns edges of the bench cell in the architecture
       (section 6). They still sit far inside the 7.8 us
       tick, and the make-before-break overlap of exc is set by its own
       shifters.
   * - "Timestep too small" at the start of a bridge edge, with delta cut
       to delmin at the edge itself, in every channel deck with 10 ns or
       30 ns bridge edges.
     - The bridge path of ngspice's event-driven simulation, not the
       circuit. With ngdebug set, the whole solution turns to NaN at the
       first analog step of the bridge edge (ngspice names vdd, the first
       node that no source fixes). It stays with a 1 ns RC between the
       bridges and the channel, with real_to_v in place of dac_bridge,
       without the vddd scaling of the drivers, with gate delays of 1 ps or
       50 ns, with cell capacitors a thousand times smaller, with KLU and
       with trtol 7, as it stayed earlier with more decoupling, Gear, xmu,
       a higher iteration limit, gmin, rshunt and minbreak. The same channel
       with the same phase table from analog pulse sources with 10 ns edges
       ran 2.21 ms at tt, ss_cold and ff_hot, even at a 0.5 us largest step
       (417 ohm at +200 mV and 21.3 kohm at -200 mV). A vdd source of
       10 mohm instead of 1 ohm also let a tt run through 0.7 ms, but the
       bench cell fixes 1 ohm.
     - The sign-off benches keep 100 ns bridge edges. ``make edges`` runs
       the four netdc cases at the three corners with the 10 ns analog
       phases (benches/phases.spice in place of benches/drivers.spice) and
       records them in doc/runs/edges.txt: net DC 0.63 nA to 1.41 nA over
       the third and fourth periods (1.09 nA to 2.63 nA over the second),
       the highest driven terminal 1.64 V and the highest dummy node
       1.74 V, all met. The same net DC case read 2.7 nA and 1.35 nA at tt at 0.5 us
       and 0.25 us largest steps, so the step size moves this figure by
       about 1 nA.
   * - The retloop bench finds no operating point at tt. The first deck
       stopped at once on an undefined amp, and its transient operating
       point stopped with a time step too small.
     - amp was not included after it left the list of cells. With the
       trapezoidal rule and 1 us steps the supply ramp fails, a uic start at
       full supply fails at its first point, and a transient operating point
       holds every time function at its time-zero value, so PWL supplies
       give an all-zero state. A reset released before ret settles (about
       150 us) leaves the summing nodes at 1.14 V to 1.31 V.
     - The bench includes amp, uses plain DC supplies, gear steps of at most
       0.1 us, and releases the tracking reset through a bench RC on rest.
       One loop then reached ret 1.004 V and the solution 1.004 V at tt, but
       the four loops of the bench had not finished after 14 min. The bench
       now ramps the supplies by a bench RC, releases the reset by a timed
       step, takes gear steps of at most 0.25 us over 300 us, and gives
       optran again after reset, which otherwise brings back plain, gmin
       and source stepping in the current-injection run. It takes 1.8 min
       to 2.1 min a corner. At tt, 600 us instead of 300 us moves ret, the
       solution and the summing nodes by at most 16 uV, the opened reset
       gate by 0.1 mV, and no margin by more than 0.01 degrees.
   * - The return-loop margins read from the es_p side of the break alone
       were 136 degrees at 21.3 kohm in rest and 91 degrees tracking at tt,
       where a single break at the sink output of the return amplifier, in
       a copy of exc made for the check, reads 124 and 94 degrees.
     - The return amplifier senses the sum of es_p and es_n, and at
       21.3 kohm the two sides carry unequal shares of the loop, so neither
       side alone is the loop gain.
     - The bench writes both sides, and the post script takes the loop
       gain from their sums (voltages and currents). It agrees with the
       single break within 0.02 degrees in all four loops at tt.
   * - "Timestep too small" in netdc mismatch samples at tt, two of them in
       the plain supply ramp near 5 us and one at the first pol edge.
     - The bias start node and ret in exc (see section 1).
     - Capacitors on both nodes. The failed samples were rerun from their
       own decks. Every clean-clone CI run since has run the whole mismatch
       set of netdc at every corner without a stop.
   * - The noise bench found the summing nodes at 1.15 V at tt and 1.30 V
       at ss_cold, against 1.4 V to 1.95 V.
     - The pseudo-resistor currents are femtoamperes, far below ngspice's
       current tolerance, so Newton accepts any summing-node voltage. At
       ss_cold the reset also opened before the outputs had settled.
     - The bench closes the reset at power-up and opens it through 1 Mohm
       and 1 nF (about 250 us) within a 6 ms transient operating point, and
       the noise figure is withheld when the summing nodes or the output
       common mode are out of range.
   * - The stability bench found the summing nodes at 0.62 V at tt, and the
       amplifier's low-frequency loop gain read 128 instead of 1380.
     - The transient operating point ran with the reset open.
     - The bench reset is closed for the first 50 us of that transient, and
       every margin is withheld when an operating-point voltage is out of
       range.
   * - Every channel deck stopped with an unknown subcircuit amp.
     - amp left the list of cells, so that the extracted amp_core can be
       put under it, while the top level had stopped including the leaf
       files.
     - The top level includes amp.spice.
   * - "Timestep too small" while the supplies ramp, in the CI run after
       the wire loads above: edc at tt at 4.2 us (vdd near 1 V, vddd off)
       at the output of one channel's rest shifter (rst_b), and edc at
       ss_cold at 29.9 us in the vddd ramp.
     - The latches of the level shifters, the core supply sense and the bias
       start-up turn regeneratively during the ramps, and each capacitor
       added so far has only moved ngspice's step history onto another
       latch node. The cause is not mended.
     - Every level shifter of exc and demod powers up in the state that
       its input holds while the sequencer is in reset, set by two 6/6 um
       MIM capacitors on its latch nodes, and the core supply sense became
       a ratioed stage without feedback, so no latch turns on a ramp. edc
       at tt then ran through both ramps, and stopped at the first bridge
       edge instead (below).
   * - A channel of 4 ms took about 165 s on one core, almost three times
       the 60 s that the architecture's time budget (section 9) allows.
     - Magic extracts each of the 136 fingers of the input pair and its
       dummies as its own PSP device, which was about half of the
       channel's model evaluations. In a hierarchical extraction Magic also
       gives a node's whole diffusion to the first finger it meets, so foldn
       and foldp came out with different areas.
     - The core is flattened before extraction, and the project's finger
       merge folds the fingers into three devices with ng fingers and each
       node's areas summed. The benches simulate that netlist, which
       signoff matches against the schematic and against its own
       capacitance. A one-channel deck of 1.21 ms at tt took 31.4 s instead
       of 49.7 s, with the same output to 1 uV. chan (three channels, 4.21
       ms) took 361 s at tt on one core, 120 s a channel, which is still
       twice the target.
   * - A largest step of 1 us or 1.9 us instead of 0.5 us stopped a
       one-channel deck with a time step too small at 0.72 ms and 0.23 ms,
       on the channel's vdd.
     - Not isolated. The larger step took 21.5 s and 12.9 s against 31.2 s
       for 1.21 ms.
     - The largest step stays at 0.5 us.
   * - ngspice's load phase is 81 % of the channel's time, about 1 ms for
       each Newton iteration, and the channel takes 3.9 iterations a time
       point.
     - reltol of 1e-4, from the kit notes, forces small steps. With 1e-3
       the same one-channel deck took 19.8 s instead of 31.4 s and its
       output moved by 3 uV.
     - reltol stays at 1e-4, because with it every corner and sample has
       run. reltol 1e-3 also ran the first 0.75 ms of an edc case at tt
       with 39 % fewer points (doc/runs/cost.txt), and has not been tried
       at the other corners and samples, where each other looser step
       control stopped some run.
   * - edc at tt stopped with a time step too small at 216.9 us, at the
       first bridge edge after reset, in its ten-channel transient, after
       the power-up presets had taken it through both supply ramps.
     - Each of the ten channels, run alone to 0.3 ms from the same deck,
       ran through that edge. Ten channels share one time step, so every
       edge of every channel is solved at once.
     - edc and netdc run each case as its own transient, one after the
       other, from a one-channel deck (scripts/channel_runs.tcl), and the
       case logs are joined for the figures. In netdc every case of a
       mismatch sample then carries the same draw.
   * - A 10 ns bridge edge made by a tanh shaper on the 100 ns bridge output
       (the shaper's width set to 55 mV of the ramp) stopped a one-channel
       deck with a time step too small at 1.209 ms, at a bridge edge, on
       the channel's vdd.
     - The bridge path, as for the 10 ns dac_bridge edges above: the shaped
       edge still follows a bridge output that moves during the analog
       steps. With a 50 mV width it stopped five of six netdc decks (two
       cases at each of the three corners) at a 0.5 us largest step.
     - Bridge edges stay at 100 ns.
   * - netdc at ff_hot stopped with a time step too small in five of ten
       mismatch samples, at 232.47 us or 1232.47 us (the start of a dem
       edge, c = 3), naming the channel's vdd. The step had been cut from
       5e-18 s.
     - Not isolated. Gear integration, a damped trapezoidal rule (xmu =
       0.4), minbreak = 0.1 ns, 20 pF or 2 nF instead of 200 pF of bench
       decoupling, and a demodulator without its power-up capacitors each
       left a stop at a dem or blk edge in at least one sample.
     - netdc takes a largest step of 0.25 us, with which the failing samples
       2 and 6 ran to the end. It measures nanoamperes against the 10 uA
       excitation, so the finer step also serves its accuracy.
   * - The net DC figure moves with the largest step. At tt, 417 ohm and
       +200 mV it read 1.35 nA at 0.25 us and -0.02 nA at 0.125 us with the
       bridged phases, and 2.70 nA, 1.09 nA and -0.63 nA at 0.5 us, 0.25 us
       and 0.125 us with the 10 ns analog phases. At 21.3 kohm and -200 mV
       the bridged case read 1.67 nA and 1.64 nA at 0.25 us and 0.125 us.
     - A 10 uA square wave averaged to nanoamperes is sensitive to where the
       time points fall around each edge: 1 nA is the charge of 10 uA for
       100 ns in a 1 ms period. At 417 ohm the driven terminal and the
       dummy load settle within a few steps of each edge.
     - netdc stays at 0.25 us, which CI's time allows. Figures are read as
       carrying about +-2 nA of numerical error, which leaves the 10 nA row
       met with margin (at most 3.4 nA), while the 2 nA stretch row is
       inside that error.
   * - The CI run found no operating point for retloop at ss_cold ("Transient
       op failed, timestep too small"), where the same bench on signoff's
       own per-finger extraction had passed at every corner.
     - The finger merge wrote its devices without pre_layout=0, so the
       kit's model added its pre-layout estimate of fringe and overlap
       capacitance on top of the extracted capacitors, which signoff's
       extraction turns off.
     - Merged devices carry pre_layout=0. retloop then read the same
       margins as on the per-finger netlist at tt, ss_cold and ff_hot, in
       about 1 min a corner.
   * - The second CI run, with pre_layout=0, again found no operating point
       for retloop at ss_cold, while the same bench had passed outside CI.
     - Magic wrote the wiring capacitors of the core in another order in the
       clean clone, and with one order or the other one of retloop's two
       transient operating points failed at ss_cold with steps of 0.25 us
       (0.2 us and 0.3 us failed as well).
     - The finger merge writes the capacitors sorted, so every extraction
       gives the same netlist, and retloop's transient operating points take
       steps of 0.1 us. Both points then converged at tt, ss_cold and
       ff_hot, in about 1.5 min a corner, with unchanged margins.
   * - The first excitation deck of the model read no source current: the
       phase inputs sat at 0.65 V instead of 1.2 V.
     - One 2 kohm phase source fed the ph_p and pol inputs of all nine exc
       instances. Each exc shifter takes its input on the source of a device
       gated by vddd (exc_shifter_latch), so once the shared input sagged
       below vddd less a threshold that device passed the latch's pull-up
       current into it, and the eighteen inputs together drew about 0.28 mA.
     - Each instance takes its phases through its own 2 kohm, as the
       channel does. The deck then read 10.24 uA at every terminal voltage.
       A shifter input must be driven stiffly, as a core-supply gate drives
       it in the channel, and never shared through a common resistor.
   * - The excitation deck of the model stopped with a time step too small
       on vdd, at 7 us at ss_cold and at 26.8 us at ff_hot, in the supply
       ramps. It had passed at tt.
     - Nine bias and exc instances start on one supply, so their start-up
       and shifter latches turn within one step. Not isolated further.
     - The three block decks of the model (model_exc.sp, model_amp.sp and
       model_buf.sp) integrate with Gear. All three then ran at tt, ss_cold
       and ff_hot.
   * - A second, swept noise analysis added after the 1 kHz one for the
       datasheet's density curve took the noise bench at tt from 135 s to
       262 s.
     - Each noise analysis after ``reset`` finds its operating point again
       through the 6 ms transient, which is most of the bench's time.
     - One swept analysis from 10 Hz to 1 MHz gives both. The figure is its
       point at 1 kHz, which post.tcl checks, and it read 19.349 nV/rtHz at
       tt, as the one-point analysis had.
   * - In the steady bench the summing nodes fell by about 0.7 mV/s at
       ss_cold over 60 s and 1 mV/s at ff_hot over 100 s, and a 50 s run at
       tt took about 3700 steps.
     - Roundoff in the kit's cap_cmim, which puts 55 mohm in series with each
       unit. At 1.5 V a roundoff of 2e-16 V across it is 4 fA. A deck of
       amp_feedback and the schematic amp_core with the outputs held fell by
       1.1 mV/s at ss_cold, by 0.018 mV/s with 1 ohm in place of 55 mohm,
       by 0.015 mV/s with plain capacitors and by 0.014 mV/s with the kit's
       units and the summing nodes near 0 V. A vntol of 1e-12 V did not
       change it, and abstol of 1e-18 A or reltol of 1e-5 lost the
       operating point.
     - The ground of the steady bench sits vdd/2 below node 0, so the
       summing nodes sit near 0 V. A run of 1000 s then takes under a
       minute at every corner.
   * - With ideal reset switches (20 kohm on, 1e22 ohm off) the steady
       bench at tt still read a drift of 3.7 mV, and the outputs parted by
       16.6 mV.
     - The roundoff of the cap_cmim units that remains with the summing
       nodes near 0 V. The same deck with plain 6.0 pF capacitors in place
       of the 63.2 um units of amp_core read 0.06 mV, and the outputs stayed
       within 0.02 mV of each other. With the plain capacitors the drift
       read 21.7 mV, 8.2 mV and 2.2 mV at tt, ss_cold and ff_hot with the
       4/0.5 um reset switches, and 3.1 mV, 1.0 mV and 0.25 mV with 0.3/0.5
       um switches, against 15.8 mV, 8.0 mV, 1.5 mV and 5.65 mV, 3.57 mV,
       0.06 mV in the bench.
     - Open. The drift row cannot tell a fix from this error below about 4
       mV at tt.
   * - A steady run with a 10 s largest step stopped at its first time point
       ("Transient op failed, timestep too small"), with stop times of
       1000 s and 1e5 s. A 2000 s run at tt took more than 4.5 min, where
       1000 s took 42 s.
     - Not isolated.
     - The largest step stays at 1 s and the run stops at 1000 s.
   * - A one-channel deck spends about two thirds of its time points at the
       phase edges. In the first 0.75 ms of edc's 417_0 case at tt, 2711
       of the 3618 points of ticks 0 to 67 fell in the 10 edge ticks (160
       to 420 points each, against 16 in every other tick), 2444 of them
       within 0.25 us of the start of the tick.
     - From about 70 ns into each 100 ns bridge ramp the level shifters and
       gate drivers of exc turn one after the other, each with edges of
       about 100 ps on 3.3 V nodes (31 V/ns on gate_dum), and ngspice
       follows every turn with steps of 3 ps to 50 ps. The deck holds
       XSPICE devices, so ngspice sets trtol from 7 to 1 for the whole
       circuit ("Reducing trtol to 1 for xspice 'A' devices" in every log)
       and ignores trtol in .options: trtol 1 and 14 gave the same 4952
       points, as did itl4 30 and 100, and 20 pF or 2 nF in place of the
       200 pF on vdd changed the count by less than 0.3 %.
     - Not mended. The looser step controls in the next row take a fifth
       to a third of the points out of the edges and each stopped some run.
       The record is doc/runs/cost.txt.
   * - Looser step control stopped channel runs with a time step too small
       on vdd. chgtol 1e-13 stopped edc at ss_cold at 7.1 us (vdd ramp) and
       at ff_hot at 2255.9 us (c = 6), and netdc at ff_hot at 1755.9 us
       (c = 70). ``set xtrtol=3`` and ``set xtrtol=2`` (the control
       variable that overrides the XSPICE trtol) each stopped edc at ff_hot
       at 2732.5 us (c = 67, -200 mV on ea_p). On the first 0.75 ms at tt,
       chgtol 1e-12 stopped at 716.9 us, xtrtol 7 at 25.8 us in the vddd
       ramp, and xtrtol 3 with chgtol 1e-13 at 709.1 us, or at 716.9 us
       with KLU.
     - With ngdebug set, the whole solution is NaN from the first failed
       step. At 709.1 us it came 70 ns into the c = 64 bridge ramp, while
       the dum shifter's latch turned, after a step of 3 ns where the
       present settings had come down to 1 ns. Every stop fell at a bridge
       edge or in a supply ramp, where latches turn. With invalid-operation
       traps on, PSP's evaluation already raises them in ordinary steps (a
       log of -27.4), so the operation that makes the NaN was not found.
     - The channel decks keep reltol 1e-4, ngspice's chgtol and the XSPICE
       trtol of 1. In the cases that ran, the looser settings moved the
       outputs by at most 2 uV and the dummy node by at most 2.8 mV, and
       took 2 % (xtrtol 2, netdc) to 36 % (chgtol 1e-13, edc) off a run.
   * - In the first clean-clone CI run with the 4.21 ms decks, netdc at
       ff_hot, mismatch sample 2, case 417_pos, stopped with a time step too
       small at 3732.5 us, naming the channel's vdd. Every other channel
       run of that CI ran to the end.
     - The stop falls 31 ns into the dem edge at c = 67 of the fourth
       period, a part of the run that the 2.21 ms decks never reached. It
       is the same kind of stop as those of the looser step controls above,
       at a latch turn of a phase edge, and it repeats when the deck is run
       again.
     - A case that stops with a time step too small now runs once more
       with its time step and largest step halved (scripts/channel_runs.tcl),
       and the stopped run is kept beside it. The same deck ran to the end
       at 0.2 us and at 0.125 us and read -0.89 nA and -0.47 nA on ea_p.
       A halved step only adds accuracy, and a case that stops again still
       fails.
   * - KLU in place of Sparse 1.3 (``.options klu``) made netdc slower:
       its cases at ss_cold and ff_hot took 202 s to 236 s against 127 s to
       163 s. edc cases took 135 s to 151 s against 114 s to 129 s at
       ss_cold, and 116 s to 131 s against 124 s to 137 s at ff_hot.
     - Not isolated. The factorisation and solution take about a seventh of
       a channel's time (3.6 s of 27 s in the first 0.75 ms at tt), so KLU
       can save little. The points and iterations of these runs were not
       counted.
     - The channel decks keep Sparse 1.3. The figures of the cases that
       ran moved by less than 0.4 uV at the output and 0.1 mV at the dummy
       node.
