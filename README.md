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
(`.ci/run`, 1934 s on 8 cores, SIGNOFF OPEN for the channel and SIGNOFF
PASS for the drawn core). Every figure comes from transistors. The amplifier
core is simulated from its extracted layout (capacitance only, fingers
merged), and bias, exc, demod and buf from their schematics with junction
areas and estimated wire loads. None comes from a model. Mismatch rows give
the range over their samples. noise_extracted comes from the amp_core
configuration.

| Row | Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| noise_extracted | noise.vn_nv | 19.27 nV/rtHz | 17.55 nV/rtHz | 22.27 nV/rtHz | at most 25 nV/rtHz |
| full_scale | chan.fs_v | 1.725 V | | | 1.53 V to 1.87 V, tt |
| transimpedance | chan.tz_norm | 1.013 | 1.124 | 0.9175 | 0.85 to 1.15 |
| supply_current | chan.idd_ua | 100.4 uA | | | at most 120 uA, tt |
| linearity | chan.lin_pct | 0.0014 % FS | 0.0022 % FS | 0.0014 % FS | at most 0.1 % FS |
| exc_source_node | chan.src_max_v | 1.551 V | 1.549 V | 1.551 V | at most 2 V |
| driven_terminal | chan.drv_max_v | 1.407 V | 1.440 V | 1.381 V | at most 1.9 V |
| dummy_node | chan.dum_max_v | 1.547 V | 1.543 V | 1.548 V | at most 1.85 V |
| electrode_dc | edc.shift_pct | 0.0037 % FS | 0.0031 % FS | 0.0039 % FS | at most 0.05 % FS |
| driven_terminal_edc | edc.drv_max_v | 1.602 V | 1.636 V | 1.575 V | at most 1.9 V |
| dummy_node_edc | edc.dum_max_v | 1.739 V | 1.732 V | 1.740 V | at most 1.85 V |
| net_dc_current | netdc.idc_na | 1.14 to 3.26 nA | 1.79 to 3.43 nA | 2.06 to 2.81 nA | at most 10 nA, 10 samples |
| driven_terminal_netdc | netdc.drv_max_v | 1.602 V | 1.636 V | 1.575 V | at most 1.9 V |
| dummy_node_netdc | netdc.dum_max_v | 1.738 V | 1.732 V | 1.740 V | at most 1.85 V |
| offset | offset.vos_mv | -0.76 to 0.88 mV (3 sigma) | | | +-1.2 mV, 30 samples at tt |
| noise | noise.vn_nv | 19.35 nV/rtHz | 17.62 nV/rtHz | 22.35 nV/rtHz | at most 25 nV/rtHz |
| amplifier_phase_margin | stab.amp_pm_deg | 84.1 deg | 83.8 deg | 84.3 deg | at least 45 deg |
| cmfb_phase_margin | stab.cmfb_pm_deg | 79.2 deg | 80.4 deg | 78.5 deg | at least 45 deg |
| bias_phase_margin | stab.vtoi_pm_deg | 75.5 deg | 76.7 deg | 74.2 deg | at least 45 deg |
| buffer_phase_margin | stab.buf_pm_deg | 63.3 deg | 65.6 deg | 59.3 deg | at least 45 deg |
| return_loop_417_track | retloop.ret_pm_417_track_deg | 96.8 deg | 97.1 deg | 96.6 deg | at least 45 deg |
| return_loop_417_rest | retloop.ret_pm_417_rest_deg | 126.1 deg | 123.9 deg | 130.4 deg | at least 45 deg |
| return_loop_21k_track | retloop.ret_pm_21k_track_deg | 94.0 deg | 94.1 deg | 94.2 deg | at least 45 deg |
| return_loop_21k_rest | retloop.ret_pm_21k_rest_deg | 124.2 deg | 122.1 deg | 128.5 deg | at least 45 deg |
| startup | startup.settle_us | 0 us | 0 us | 0 us | at most 200 us |
| startup_amplifier | startup.amp_dc_mv | 1.89 mV | 0.03 mV | 18.9 mV | at most 100 mV |

The stretch rows are printed and gate nothing: net DC current reads up to
3.43 nA against 2 nA, and noise up to 22.35 nV/rtHz against 15 nV/rtHz.
The net DC figures carry about +-2 nA of numerical error, because at
417 ohm they move by up to 1.7 nA when the largest time step is halved
(one-off runs of the netdc decks at tt made for this check, transistors
with the extracted core; design notes, section 2), so the 10 nA row is met with margin and the
2 nA stretch row is inside that error. The model, the sequencer bench and
the flow are not built, so their rows are not measured and stand in
`signoff/pending`, with the 100 ns bench edges and the CI time.

The noise figures are `.noise` estimates of the amplifier in its tracking
phase, loaded by the demodulator and buffer, because ngspice has no periodic
noise analysis.

Figure 1 shows the second excitation period at 21.3 kohm and tt from a chan
run of this channel (`signoff sim signoff/gleanfront.toml chan --corner tt`,
transistors, amplifier core extracted), drawn by `make plot` with
`scripts/plot_period.tcl` from that run's waveform file. Each strip is
scaled to its own range and carries no axes. The top strip is the amplifier
output outp - outn (+-1.73 V). The middle strip is the demodulator output
dmp - dmn, 1.726 V with the switching kicks at the ends of each blanking
window. The bottom strip is out_p - out_n, which moves between 1.7223 V and
1.7275 V over the period.

![One excitation period at 21.3 kohm](doc/period.png)

Figure 2 shows the drawn amplifier core, made by `make picture` from the
GDS that `make layout` writes. The capacitor array (16 Cs and 2 Cf units of
6 pF in a ring of 22 dummy units, top plates on the summing nodes) sits above
the common-centroid input quad with its dummies.

![Drawn amplifier core](doc/layout.png)

## 2. Use

Two commands set up and check a fresh machine. The first runs the main job,
the channel at the typical corner, and the second runs the project's tests:

    make sim
    make test

`make build` compiles the sequencer and draws the amplifier core with Magic
into `build/layout/amp_core.gds`, and `make signoff` runs the whole sign-off
of both configurations, the channel (`signoff/gleanfront.toml`) and the drawn
core (`signoff/amp_core.toml`). It needs the sign-off command `signoff`,
which comes with the machine and is not part of this project, and ngspice 45,
Icarus Verilog 13, Magic, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`.
Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the pending list. `.ci/run` installs the Debian packages
it needs, builds the sequencer and the layout, runs the tests and both
sign-offs, and prints the pending list and its own time.

Three recorded sweeps run outside CI. `make crossings` runs each block's
shortest bench, chan and noise at the four crossings of the specification's
ranges and writes `doc/runs/crossings.txt`. `make edc-mismatch` runs edc at
tt with ten mismatch samples through `sweeps/edc_mismatch.toml` and writes
`doc/runs/edc_mismatch.txt`. `make edges` runs the four netdc cases at tt,
ss_cold and ff_hot with the bench cell's 10 ns phase edges from analog
sources (`benches/phases.spice`) through `sweeps/edges.toml` and writes
`doc/runs/edges.txt`. `make test` holds those analog phases to the
sequencer's RTL at every tick of two periods and in reset. In one
1.25 ms run of the netdc case at 417 ohm and +200 mV at tt with each
driver file (transistors, extracted core; a run made for the design
review, not a make target), every phase edge of the first period crossed
mid-level 45 ns to 47 ns earlier with the analog phases than with the
bridges, as a 10 ns edge does against a 100 ns one, and the output over
the first period agreed. The sign-off benches drive the phases from the
cosimulated sequencer through 100 ns bridges, because at 10 ns bridge edges
ngspice's solution turns to NaN at the first step of an edge, while the
same channel runs with 10 ns edges from analog sources. With those edges
net DC reads 1.09 nA to 2.63 nA, the highest driven terminal 1.64 V and
the highest dummy node 1.74 V, all met.

Every crossing run in the present record ran to the end and met every row
that holds at every corner. Noise reads at most 22.3 nV/rtHz with the
extracted core, at ss_hot_high, and at most 22.0 nV/rtHz on the schematic
(`signoff sim sweeps/crossings.toml noise --schematic` at the four
crossings). The record marks chan at ff_hot_passives as failed, because
signoff sim exits with 1 when full scale (1.907 V there) is outside 1.53 V
to 1.87 V, a row that the specification holds at tt alone; full scale
follows the rppd of the excitation mirror by design.
`make edc-mismatch` gave shifts of 0.0034 % FS to 0.0037 % FS over the ten
samples, against 0.05 % FS. Both records were made on the present netlist,
from a clean checkout, with the crossings run two corners at a time.

## 3. Timing

The sequencer counts c = 0 to 127 at 128 kHz, so one excitation period is
1 ms. The following table gives the high ticks of each output. The
demodulator controls never move on a clock edge that moves the bridge.

| Output | High for |
|---|---|
| ph_p | c = 2 to 63 |
| ph_n | c = 66 to 127 |
| dum | c mod 64 = 0 and 1, and while idle |
| pol | c = 1 to 64 |
| rest | while idle |
| dem | c = 3 to 66 |
| blk | c mod 64 = 63 and 0 to 5, and while idle |

The low sides change over at c = 1 and c = 65, in the middle of the dead
time. pol high closes the low side of ea_n, and pol low (also while idle)
closes that of ea_p.

## 4. Run times

chan (three channels, 4.21 ms) took 361 s at tt on one core of an idle
machine, 120 s a channel against the 60 s target of the architecture's time
budget. The channel benches now run 2.21 ms (reset until 200 us and two
periods) and measure the second period, which at 21.3 kohm agreed with the
third and fourth within 0.4 uV. A one-channel run of 2.21 ms takes 60 s to
100 s with all cores busy. The load of ngspice's models is 81 % of that
time, and reltol stays at 1e-4, because a looser tolerance has not been
tried at every corner and sample (design notes, section 2). netdc's 132
one-channel transients (four cases for the nominal run and each of ten
samples at three corners) took 145 of the 235 core-minutes of the channel's
benches in the last clean-clone CI run, which took 1934 s (32 min) on
8 cores, over the 30 min aim, and is listed in `signoff/pending`. The two
configurations run side by side.

## 5. Status

The five blocks, the sequencer and every transistor bench are in place, and
the amplifier core is drawn, with zero DRC errors, an LVS match and its
extracted netlist, fingers merged, in every channel bench. exc holds the
sense common mode at vsol with its return amplifier, the sequencer drives
pol, and the low sides and the dummy load return to ret. The level shifters
of exc and demod power up in the state of the idle sequencer, so the
supply ramps pass. edc and netdc run each channel as its own transient. The
real-number model, the self-checking sequencer bench and its flow, and two
of the four planted faults are not built yet. They, the 100 ns bench edges
and every unmet row are listed in `signoff/pending`. The design review and
the design notes record the faults found in the plan and those met while
the blocks, benches and layout were built.
