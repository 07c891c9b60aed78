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
    clk 128 kHz --> gf_seq (1.2 V) --> ph_p ph_n dum rest (exc), dem blk (demod)
    [buf] ==> out_p, out_n --> chip ADC
```

## 1. Results

The following table gives every figure that the sign-off run measured at the
typical corner. All of them come from the schematic (transistor netlists with
junction areas and estimated wire loads) and none from an extracted layout.
Each names the bench of `signoff run signoff/gleanfront.toml` that made it.
Figures at the other corners, and rows not yet met, are printed by CI and
listed in `signoff/pending`.

| Row | Figure (bench, schematic) | tt | Limit |
|---|---|---|---|
| amplifier_phase_margin | stab.amp_pm_deg | 87.5 deg | at least 45 |
| cmfb_phase_margin | stab.cmfb_pm_deg | 76.8 deg | at least 45 |
| bias_phase_margin | stab.vtoi_pm_deg | 75.5 deg | at least 45 |
| buffer_phase_margin | stab.buf_pm_deg | 64.4 deg | at least 45 |
| startup | startup.settle_us | 0 us | at most 200 |
| startup_amplifier | startup.amp_dc_mv | 110.7 mV | at most 100 |
| full_scale, transimpedance, linearity, supply_current, exc_source_node | chan | not measured | see 3 |
| electrode_dc, net_dc_current, offset | edc, netdc, offset | not measured | see 3 |

The noise row is a `.noise` estimate of the amplifier in its tracking phase,
because ngspice has no periodic noise analysis.

## 2. Use

Two commands set up and check a fresh machine. The first runs the main job,
the channel at the typical corner, and the second runs the project's tests:

    make sim
    make test

`make signoff` runs the whole sign-off. It needs the sign-off command
`signoff`, which comes with the machine and is not part of this project, and
ngspice 45, Icarus Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT`. Only
a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list. `.ci/run` installs the Debian packages it
needs, builds everything and runs the tests and the sign-off.

## 3. Status

The blocks, the sequencer and every bench are in place, and the loop-gain,
noise and start-up benches run at every corner. The transient channel
benches (chan, edc, netdc, offset) stop in ngspice with "timestep too small"
at a phase edge between 0.2 ms and 3.2 ms into the 4 ms run, so their rows
are not measured yet. Design notes record this failure and the amplifier's
pseudo-resistor fault found by the start-up bench. The real-number model,
the self-checking sequencer bench and its flow, and the drawn amplifier are
not built yet and are listed in `signoff/pending`.

## 4. Timing

A single-channel 4 ms run at 21.3 kohm took 56 s on one core. The CI time
is printed at the end of `.ci/run`.

## 5. Documents

The design review is kept in `doc/design_review.rst` and the design failures
in `doc/design_notes.rst`.
