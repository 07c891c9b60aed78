# gleanfront

gleanfront is a four-electrode conductivity front end on IHP SG13G2. A
mirrored 10 uA current is steered through the outer electrodes of the cell by
an H-bridge at 1 kHz. The inner electrodes are capacitively coupled into a
fully differential amplifier with a gain of 8, so electrode DC never reaches
it. A switch demodulator rectifies the amplified square wave in step with the
excitation and is blanked around every edge while the double layer settles.
Its held output is low-pass filtered and buffered differentially for the chip
ADC. A SystemVerilog sequencer divides a 128 kHz clock into the phases. All
analog devices are sg13_hv on a 3.0 V to 3.6 V supply from 0 C to 70 C.

```
    vref --> [bias] --i--> [exc] ==H-bridge==> ea_p, ea_n  (outer electrodes)
                |                               cell
                +--i--> [amp] <==Cs== es_p, es_n  (inner electrodes)
                |          |outp,outn
                +--i--> [buf] <== [demod] <==+
    es_p, es_n --> [exc] return amplifier holds the sense common mode at 1.0 V
    clk 128 kHz --> gf_seq (1.2 V) --> ph_p ph_n dum pol rest (exc), dem blk (demod)
    [buf] ==> out_p, out_n --> chip ADC
```

## 1. Results

The following table gives the figures of the last clean-clone CI run
(`.ci/run`, @CI_TIME@ on 8 cores, @CHANNEL_VERDICT@ for the channel and
@CORE_VERDICT@ for the drawn core). Every transistor row of the channel
takes the mean over the third and fourth excitation periods after reset
(2.209 ms to 4.209 ms), as the specification defines it. The transistor
figures simulate the amplifier core from its extracted layout (capacitance
only, fingers merged), and bias, exc, demod and buf from their schematics
with junction areas and estimated wire loads. noise_extracted comes from
the amp_core configuration. The model rows come from the real-number model,
fitted from block runs at the same corner, the sequencer rows from its RTL
in Icarus, and the flow rows from its routed layout. Mismatch rows give the
range over their samples, or mean -+ 3 sigma for offset. The datasheet
(`doc/datasheet.rst`, section 5) gives the same run with every row's
source.

@RESULTS_TABLE@

@UNMET_TEXT@

The stretch rows are printed and gate nothing: net DC current reads up to
@NETDC_MAX@ nA against 2 nA, and noise up to @NOISE_MAX@ nV/rtHz against
15 nV/rtHz. The net DC figures carry about +-2 nA of numerical error,
because at 417 ohm they move by up to 1.7 nA when the largest time step is
halved (one-off runs of the netdc decks at tt, transistors with the
extracted core; design notes, section 2), so the 10 nA row is met with
margin and the 2 nA stretch row is inside that error. The noise figures are
`.noise` estimates of the amplifier in its tracking phase, loaded by the
demodulator and buffer, because ngspice has no periodic noise analysis.

chan also prints the dummy overlap at each of the four bridge edges of the
third period at 21.3 kohm, the time for which the dummy switch and a high
side are both closed: @OVERLAP_TEXT@ The net DC budget counts it as
4 dVdc t_ov f / Rd, @OVERLAP_BUDGET@ at 200 mV into 40 kohm.

The five planted faults of `[[fault]]` were each caught in the same run: the
bias start-up gate (startup), a straight demodulator pair that ignores
blanking (model_agreement), a CMFB averaging resistor drawn from outp in
place of outn, which bends the amplifier block run that the model is fitted
from (model_nonlinearity), a sequencer that stops at once when en falls
(sequencer_bench), and one Cs unit of the drawn array on the wrong summing
node (LVS of the core).

### 1.1 Both measurement windows

The channel benches also print every figure over the second period, the
window of the earlier benches, under the suffix `_p2`. The following table
sets the two side by side for every channel row at every corner, as
periods 3 and 4 / period 2, from the same CI run (`scripts/window_table.tcl`,
which CI prints; transistors, core extracted). Mismatch rows take the same
statistic over their samples as the row does.

@WINDOW_TABLE@

@WINDOW_TEXT@

## 2. Datasheet

`doc/datasheet.rst` describes the IP as a datasheet: the pins, the timing of
the sequencer, the electrical characteristics of both configurations, the
bench cell, the typical performance curves (transfer, one excitation period,
noise density and the drawn core) and the model's records. The design
review (`doc/design_review.rst`) lists the faults found in the plan with
the run that covers each, and the design notes (`doc/design_notes.rst`)
record the failures met while the blocks and benches were built.

## 3. Use

Two commands set up and check a fresh machine. The first runs the main job,
the channel at the typical corner, and the second runs the project's tests:

    make sim
    make test

`make build` compiles the sequencer and the real-number model with Icarus
and draws the amplifier core with Magic into `build/layout/amp_core.gds`,
and `make signoff` runs the whole sign-off of both configurations, the
channel (`signoff/gleanfront.toml`) and the drawn core
(`signoff/amp_core.toml`). It needs the sign-off command `signoff`, which
comes with the machine and is not part of this project, and ngspice 45,
Icarus Verilog 13, Magic, KLayout, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, Yosys, Tcl with tcllib, Python 3.11 or later (whose
TOML reader the characteristics table uses) and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a
run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list. `.ci/run` installs the Debian packages it
needs, builds the sequencer, the model and the layout, runs the tests and
both sign-offs, and prints the pending list and its own time.

The channel's configuration holds three command benches besides the
transistor decks. `model` (`scripts/model.tcl`) runs the excitation source,
amplifier and buffer as block decks at the corner (`benches/model_*.sp`),
fits the model's tables from them, runs the model of `model/` on the
sequencer's RTL over the 11 conductivities, and compares it with a chan
deck of its own at 417 ohm, 5 kohm and 21.3 kohm. `seq`
(`scripts/seq_bench.tcl`) runs the self-checking sequencer bench around the
model and the reset test in Icarus. `flow` (`scripts/flow.tcl`) takes the
sequencer through the stock OpenROAD flow for SG13G2 and times it at the
slow and fast Liberty corners with a 5 % derate. `make seq` and `make flow`
run the same scripts outside signoff.

`make datasheet` draws the curves with gnuplot (Debian's gnuplot-nox, which
`make plots` needs and CI does not) from the run folders of a whole
sign-off of the channel and writes `doc/characteristics.rst` from both
configurations' figures.

## 4. Recorded sweeps

These records run outside CI, and each writes its result to `doc/runs/`
under the command that made it, failures too.

| Command | Record | What it holds |
|---|---|---|
| `make transfer` | `doc/runs/transfer.txt` | the model over the 11 conductivities at tt, ss_cold and ff_hot |
| `make calibration` | `doc/runs/calibration.txt` | residual error after a two-point calibration, every point and corner |
| `make spectrum` | `doc/runs/spectrum.txt` | the model's output spectrum over 64 periods at 21.3 kohm and tt |
| `make crossings` | `doc/runs/crossings.txt` | each block's shortest bench, chan and noise at the four crossings of the ranges |
| `make edc-mismatch` | `doc/runs/edc_mismatch.txt` | edc at tt with ten mismatch samples |
| `make edges` | `doc/runs/edges.txt` | the four netdc cases with 10 ns phase edges at every corner |
| none (one-off runs) | `doc/runs/cost.txt` | each channel bench's CPU per run at every corner, and looser step controls against the present ones |

The model records fit the model at each corner from the same block decks as
the model bench (`sweeps/model.toml`) and leave out its transistor run.
Their 11-point nonlinearity is at most 0.0052 % FS (ss_cold), which is also
the largest residual after a two-point calibration on the end points. The
largest tone of the output spectrum, at 1 kHz and -63.2 dBFS, is the
amplifier's own offset, which the demodulator chops into a square wave and
which averages out over whole periods (datasheet, section 8).

Every crossing run in the present record ran to the end and met every row
that holds at every corner. Noise reads at most 22.3 nV/rtHz with the
extracted core, at ss_hot_high, and at most 22.0 nV/rtHz on the schematic
(`signoff sim sweeps/crossings.toml noise --schematic` at the four
crossings). The record marks chan at ff_hot_passives as failed, because
signoff sim exits with 1 when full scale (1.907 V there) is outside 1.53 V
to 1.87 V, a row that the specification holds at tt alone; full scale
follows the rppd of the excitation mirror by design.
`make edc-mismatch` gave shifts of 0.0034 % FS to 0.0037 % FS over the ten
samples, against 0.05 % FS. Both records were made before the channel
benches took the third and fourth periods, so their chan and edc figures
are over the second period, and they were not made again. The blocks
have not changed since, and over the second period the channel figures of
the CI run differ from those of periods 3 and 4 by the amounts of
section 1.1.

The sign-off benches drive the phases from the cosimulated sequencer
through 100 ns bridges, because at 10 ns bridge edges ngspice's solution
turns to NaN at the first step of an edge, while the same channel runs with
10 ns edges from analog sources (`benches/phases.spice`, which `make test`
holds to the sequencer's RTL at every tick of two periods and in reset).
With those edges net DC reads 0.63 nA to 1.41 nA over the third and fourth
periods (1.09 nA to 2.63 nA over the second), the highest driven terminal
1.64 V and the highest dummy node 1.74 V, all met.

## 5. Run times and open items

The last clean-clone CI run took @CI_TIME@ on 8 cores, against the 90 min
that CI must end within and the 30 min aim of the architecture's time
budget. The following table gives the core-minutes of each bench of the
channel's sign-off in that run (`scripts/bench_minutes.tcl`, which CI
prints: the time from each ngspice deck to its log, one core a run). It
leaves out the reruns of the planted faults, the drawn core's
configuration, which runs beside the channel's, and the build and tests.

@MINUTES_TABLE@

@MINUTES_TEXT@

About two thirds of a channel's time points fall at the phase edges, where
exc's level shifters and gate drivers turn with 100 ps edges and ngspice,
with XSPICE devices in the deck, holds trtol at 1. chgtol 1e-13 and an
XSPICE trtol of 2 or 3 took 2 % to 36 % off a run, but each stopped an edc
or netdc run at ss_cold or ff_hot with a time step too small, and KLU was
slower, so the decks keep reltol 1e-4 and ngspice's own step control
(design notes, section 2, and `doc/runs/cost.txt`, where each bench was
also timed alone).

`signoff/pending` holds the open items, which CI prints: the 100 ns bridge
edges of the sign-off benches (`bench_edges`), the CI time (`ci_time`) and
the drift of the summing nodes in continuous use
(`gleanfront:spec:summing_node_drift`).
