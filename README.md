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
(`.ci/run`, 5580 s on 8 cores, SIGNOFF PASS for the drawn core). That run
ended in SIGNOFF FAIL for the channel, for the two reasons given after the
table, which were mended or checked afterwards. Every transistor row of
the channel takes the mean over the third and fourth excitation periods after reset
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

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| full_scale | chan.fs_v | 1.53 to 1.87 V | 1.725 |  |  | transistors, core extracted |
| transimpedance | chan.tz_norm | 0.85 to 1.15 | 1.013 | 1.124 | 0.9175 | transistors, core extracted |
| supply_current | chan.idd_ua | at most 120 uA | 100.4 |  |  | transistors, core extracted |
| linearity | chan.lin_pct | at most 0.1 % FS | 0.001427 | 0.002141 | 0.001356 | transistors, core extracted |
| electrode_dc | edc.shift_pct | at most 0.05 % FS | 0.003536 | 0.003708 | 0.003901 | transistors, core extracted |
| net_dc_current | netdc.idc_na | at most 10 nA, 10 samples | 0.8787 to 1.983 | 1.253 to 2.002 | 1.245 to 1.762 | transistors, core extracted |
| net_dc_current_stretch | netdc.idc_na | at most 2 nA, 10 samples, stretch | 0.8787 to 1.983 | 1.253 to 2.002 | 1.245 to 1.762 | transistors, core extracted |
| offset | offset.vos_mv | -1.2 to 1.2 mV, 3 sigma of 30 samples | -0.761 to 0.8764 |  |  | transistors, core extracted |
| noise | noise.vn_nv | at most 25 nV/rtHz | 19.35 | 17.62 | 22.35 | transistors, core extracted |
| noise_stretch | noise.vn_nv | at most 15 nV/rtHz, stretch | 19.35 | 17.62 | 22.35 | transistors, core extracted |
| amplifier_phase_margin | stab.amp_pm_deg | at least 45 deg | 85.14 | 81.49 | 86.29 | transistors, core extracted |
| cmfb_phase_margin | stab.cmfb_pm_deg | at least 45 deg | 79.26 | 80.48 | 78.53 | transistors, core extracted |
| bias_phase_margin | stab.vtoi_pm_deg | at least 45 deg | 75.49 | 76.73 | 74.17 | transistors, core extracted |
| buffer_phase_margin | stab.buf_pm_deg | at least 45 deg | 63.34 | 65.64 | 59.27 | transistors, core extracted |
| startup | startup.settle_us | at most 200 us | 0 | 0 | 0 | transistors, core extracted |
| model_nonlinearity | model.inl_pct | at most 0.05 % FS | 0.003687 | 0.005228 | 0.002598 | model |
| model_agreement | model.agree_pct | at most 0.2 % FS | 0.002894 | 0.002299 | 0.002529 | model |
| sequencer_bench | seq.failures | at most 0 | 0 |  |  | RTL |
| sequencer_reset | seq.unknowns | at most 0 | 0 |  |  | RTL |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 6248 |  |  | routed layout |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.1556 |  |  | routed layout |
| flow_violations | flow.route_violations | at most 0 | 0 |  |  | routed layout |
| exc_source_node | chan.src_max_v | at most 2.0 V | 1.551 | 1.549 | 1.551 | transistors, core extracted |
| startup_amplifier | startup.amp_dc_mv | at most 100 mV | 1.887 | 0.03078 | 18.89 | transistors, core extracted |
| driven_terminal | chan.drv_max_v | at most 1.9 V | 1.407 | 1.44 | 1.381 | transistors, core extracted |
| dummy_node | chan.dum_max_v | at most 1.85 V | 1.547 | 1.543 | 1.548 | transistors, core extracted |
| driven_terminal_edc | edc.drv_max_v | at most 1.9 V | 1.602 | 1.636 | 1.575 | transistors, core extracted |
| dummy_node_edc | edc.dum_max_v | at most 1.85 V | 1.739 | 1.732 | 1.74 | transistors, core extracted |
| driven_terminal_netdc | netdc.drv_max_v | at most 1.9 V | 1.602 | 1.636 | 1.575 | transistors, core extracted |
| dummy_node_netdc | netdc.dum_max_v | at most 1.85 V | 1.738 | 1.732 | 1.74 | transistors, core extracted |
| return_loop_417_track | retloop.ret_pm_417_track_deg | at least 45 deg | 96.78 | 97.07 | 96.63 | transistors, core extracted |
| return_loop_417_rest | retloop.ret_pm_417_rest_deg | at least 45 deg | 126.1 | 123.9 | 130.4 | transistors, core extracted |
| return_loop_21k_track | retloop.ret_pm_21k_track_deg | at least 45 deg | 94.04 | 94.13 | 94.15 | transistors, core extracted |
| return_loop_21k_rest | retloop.ret_pm_21k_rest_deg | at least 45 deg | 124.2 | 122.1 | 128.5 | transistors, core extracted |
| summing_node_low | steady.sum_low_v | at least 1.4 V | 1.628 | 1.499 | 1.784 | transistors, core extracted |
| summing_node_high | steady.sum_high_v | at most 1.95 V | 1.628 | 1.499 | 1.784 | transistors, core extracted |
| input_pair_saturation | steady.pair_gd_v | at least 0 V | 1.297 | 1.159 | 1.454 | transistors, core extracted |
| summing_node_drift | steady.drift_mv | at most 2 mV | 15.8 | 8.004 | 1.524 | transistors, core extracted |
| noise_extracted | noise.vn_nv | at most 25 nV/rtHz | 19.27 | 17.55 | 22.27 | extracted core |

One row is not met. summing_node_drift reads 15.8 mV at tt and 8.0 mV at
ss_cold against at most 2 mV: in continuous use the summing nodes keep
falling after 1000 s, through the junction leakage of the reset switches,
towards about 1.0 V, below the amplifier's input range (design review, L2).
It stands in `signoff/pending` with its attempts and best figure.

The CI run failed the channel for two reasons. First, netdc's case 417_pos
of mismatch sample 2 at ff_hot stopped with a time step too small at
3732.5 us, in the fourth period that the shorter decks never reached. A
case that stops so now runs once more with half the time step
(`scripts/channel_runs.tcl`), and `signoff sim signoff/gleanfront.toml
netdc --corner ff_hot --samples 2` then gave 1.550 nA for that sample and
1.346 nA for sample 1, as in the CI run. The net_dc_current row above takes
that sample from this run and the other 29 from the CI run. Second, three
runs of the planted faults' model bench (the blanking fault at tt and
ss_cold, the CMFB fault at ss_cold) were ended by a signal from outside the
run, so signoff could not judge those two faults. Where they ran, each was
caught: the CMFB fault read a model nonlinearity of 1.99 % FS at tt and
0.36 % FS at ff_hot, and the blanking fault an agreement of 4.51 % FS at
ff_hot. The three ended runs were made again afterwards in patched clean
clones with `signoff sim signoff/gleanfront.toml model --corner C`: the CMFB
fault read 2.33 % FS of nonlinearity at ss_cold, and the blanking fault an
agreement of 4.40 % FS at tt and 4.35 % FS at ss_cold, so both faults are
caught at every corner (model, transistors with the core extracted).

The stretch rows are printed and gate nothing: net DC current reads up to
2.00 nA against 2 nA, and noise up to 22.35 nV/rtHz against
15 nV/rtHz. The net DC figures carry about +-2 nA of numerical error,
because at 417 ohm they move by up to 1.7 nA when the largest time step is
halved (one-off runs of the netdc decks at tt, transistors with the
extracted core; design notes, section 2), so the 10 nA row is met with
margin and the 2 nA stretch row is inside that error. The noise figures are
`.noise` estimates of the amplifier in its tracking phase, loaded by the
demodulator and buffer, because ngspice has no periodic noise analysis.

chan also prints the dummy overlap at each of the four bridge edges of the
third period at 21.3 kohm, the time for which the dummy switch and a high
side are both closed. It read 27 ns at every edge at tt and ff_hot and
26 ns at ss_cold, equal at the four edges, and every value came out a
whole number of nanoseconds, so its resolution is taken as 1 ns. That is
longer than the 10 ns of the architecture, measured with the bench's
100 ns phase edges. The net DC budget counts the overlap as
4 dVdc t_ov f / Rd, 0.54 nA at 27 ns and 200 mV into 40 kohm.

The project plants five faults with `[[fault]]`: the bias start-up gate
(startup), a straight demodulator pair that ignores blanking
(model_agreement), a CMFB averaging resistor drawn from outp in place of
outn, which bends the amplifier block run that the model is fitted from
(model_nonlinearity), a sequencer that stops at once when en falls
(sequencer_bench), and one Cs unit of the drawn array on the wrong summing
node (LVS of the core). The CI run judged the first, fourth and fifth
caught, and the other two as told above.

### 1.1 Both measurement windows

The channel benches also print every figure over the second period, the
window of the earlier benches, under the suffix `_p2`. The following table
sets the two side by side for every channel row at every corner, as
periods 3 and 4 / period 2, from the same CI run (`scripts/window_table.tcl`,
which CI prints; transistors, core extracted). Mismatch rows take the same
statistic over their samples as the row does.

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| full_scale | 1.725 / 1.725 | 1.915 / 1.915 | 1.564 / 1.563 |
| transimpedance | 1.013 / 1.013 | 1.124 / 1.124 | 0.9175 / 0.9175 |
| supply_current | 100.4 / 100.4 | 110.8 / 110.8 | 91.59 / 91.59 |
| linearity | 0.001427 / 0.001425 | 0.002141 / 0.002178 | 0.001356 / 0.001368 |
| exc_source_node | 1.551 / 1.551 | 1.549 / 1.549 | 1.551 / 1.551 |
| driven_terminal | 1.407 / 1.407 | 1.44 / 1.44 | 1.381 / 1.381 |
| dummy_node | 1.547 / 1.547 | 1.543 / 1.543 | 1.548 / 1.548 |
| electrode_dc | 0.003536 / 0.003651 | 0.003708 / 0.003133 | 0.003901 / 0.003902 |
| driven_terminal_edc | 1.602 / 1.602 | 1.636 / 1.636 | 1.575 / 1.575 |
| dummy_node_edc | 1.739 / 1.739 | 1.732 / 1.732 | 1.74 / 1.74 |
| net_dc_current | 0.8787 to 1.983 / 1.143 to 3.261 | 1.253 to 2.002 / 1.792 to 3.427 | 1.245 to 1.762 / 2.058 to 2.807 |
| driven_terminal_netdc | 1.602 / 1.602 | 1.636 / 1.636 | 1.575 / 1.575 |
| dummy_node_netdc | 1.738 / 1.738 | 1.732 / 1.732 | 1.74 / 1.74 |
| offset | -0.761 to 0.8764 / -0.761 to 0.8764 |  |  |
| model_agreement | 0.002894 / 0.002944 | 0.002299 / 0.002502 | 0.002529 / 0.002777 |

The two windows agree within 0.1 % of full scale or better in every row
but net DC, because the amplifier, the demodulator and the hold filter
have settled before the second period. The top of each net DC range falls
by 1.0 nA to 1.4 nA over periods 3 and 4, though single samples move
either way (tt sample 5 reads 1.72 nA against 1.14 nA over the second
period), inside the figure's numerical error of about +-2 nA. Over the
specification's window the 2 nA stretch row is missed only by one ss_cold
sample (2.002 nA). Electrode DC moves between 0.0031 % and 0.0037 %
FS at ss_cold, well inside 0.05 %.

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

The last clean-clone CI run took 5580 s (93 min) on 8 cores, against the 90 min
that CI must end within and the 30 min aim of the architecture's time
budget. The following table gives the core-minutes of each bench of the
channel's sign-off in that run (`scripts/bench_minutes.tcl`, which CI
prints: the time from each ngspice deck to its log, one core a run). It
leaves out the reruns of the planted faults, the drawn core's
configuration, which runs beside the channel's, and the build and tests.

| Bench | Runs | Core-minutes |
|---|---|---|
| netdc | 129 | 331.8 |
| edc | 30 | 76.8 |
| offset | 30 | 57.0 |
| chan | 3 | 35.1 |
| model | 12 | 30.9 |
| stab | 3 | 9.3 |
| retloop | 3 | 7.2 |
| noise | 3 | 7.2 |
| startup | 3 | 3.3 |
| steady | 3 | 0.8 |
| total | | 559.4 |

The channel's benches took 4317 s and its planted faults 1246 s, because
signoff reruns a fault's row at every corner and the two faults aimed at
the model bench rerun it, chan deck included, in two waves of about
11 min. The run is 3 min over CI's 90 min and far over the 30 min aim,
and the item stands in `signoff/pending` as ci_time. The rerun of a
stopped netdc case adds about 3 min of one core.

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
