# Loustak

Loustak is a modulator driver IP on IHP SG13G2. It drives a capacitive
silicon-photonic modulator segment at 10 Gb/s with a 6 V peak-to-peak
differential target, from 1.2 V sg13_lv devices only. Each output is a triple
stack with dynamic biasing across rails of 1.2, 2.4 and 3.6 V, so every device
works inside one 1.2 V domain.

```
 padp/padn -> input_buffer -> dp/dn -+-> level_converter low  -> predriver ---------------> final low buffer  -> M1 source
  100 ohm     (rppd pair, CMOS       +-> level_converter mid  -> predriver -> mid_delay --> final mid buffer  -> M2, P2 gates
  termination  stage, enable)        +-> level_converter high -> predriver ---------------> final high buffer -> P1 source
                                          (dc_keeper on each converter's gates)

   pull-up, one side:    VDDH - [final high buffer PMOS] - P1 (gate VDDM) - Y - P2 (gate mid) - OUT
   pull-down, one side:  OUT - M2 (gate mid) - X - M1 (gate VDDL) - [final low buffer NMOS] - VSS
   ties:                 mid - PMOS (gate VDDL) - X        mid - NMOS (gate VDDM) - Y
```

The datasheet is `doc/datasheet.rst`. The design is described in `doc/`: the review findings and their coverage in
`doc/design_review.rst`, the design failures and the recorded attempts in
`doc/failures.rst`, the runs outside CI in `doc/runs.rst`, and the CPU time
of each bench in `doc/cpu.rst`. The output core is drawn by
`layout/output_core.py` (below), and every whole-circuit bench simulates its
extracted netlist.

![Output core layout](doc/figures/output_core_layout.png)

## Results

The table below gives the figures of the sign-off run of `.ci/run` on a
clean clone with this commit's cells (`signoff run signoff/loustak.toml`),
with the output core extracted
(wire capacitance only) and every other block as its schematic. The power row
is read from the same extracted run, which the specification states on the
schematic. Rows not met stand in `signoff/pending` with their reasons.

All figures are for an input common mode of 0.9 V. At 0.8 V and at 1.0 V the
typical-corner eye makes bit errors. They hold for the fixture's package
only: each rail and ground reach the die through 0.25 nH and 0.1 ohm (with
50 ohm across the inductor), every pad carries 50 fF, and the three rails
track within 20 mV of their proportional values. With 0.5 nH on each rail
the typical eye loses a bit. VDDM must sink current as well as source it.
In the tt eye run of the table it delivers 2.38 mA on average over the
settled PRBS7 period, but its current reverses within the pattern, so at
times it sinks current.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Bit errors, 127 bits of PRBS7 | 0 | 0 | 21 | 22 | 0 | met at tt and ff_cold; pending |
| Eye-centre swing (V) | at least 6.0 | 5.65 | 3.52 | 3.52 | 7.45 | pending |
| Vertical eye opening (V) | at least 4.5 | 2.39 | -6.86 | -6.86 | 6.72 | pending |
| Total jitter (ps) | at most 12 | 45.8 | no value | no value | 15.5 | pending |
| Worst device voltage, data (V) | at most 1.5 | 1.86 | 1.95 | 2.05 | 1.77 | pending |
| Worst device voltage, held states (V) | at most 1.32 | 1.24 | 1.18 | 1.18 | 1.30 | met |
| Worst device voltage, power-up (V) | at most 1.5 | 1.79 to 1.97 | 1.77 to 1.78 | 1.66 to 1.75 | 1.84 to 1.88 | pending |
| Held state after power-up (V) | at most 1.32 | 1.22 | 1.16 | 1.16 | 1.28 | met |
| Power with PRBS7 data (mW) | at most 110 at tt | 81.5 | | | | met |
| Largest junction forward bias, data (V) | at most 0.4 (project row) | 0.20 | 0.17 | 0.20 | 0.17 | met |
| Slower output core edge, 20 to 80% (ps) | at most 80 at tt (project row) | 73.9 | | | | met |
| Random jitter estimated from `.noise` (fs rms) | at most 400 (project row) | 41.2 | 46.6 | 41.6 | 35.2 | met |
| Model opening against the transistors (%) | at most 8 at tt | 5.3 | | | | met |

At typical process the eye carries PRBS7 without a bit error at nominal
rails at 27 C and at 85 C, and with every rail at its high limit (1.26, 2.52
and 3.78 V) at 85 C. With every rail at its low limit (1.14, 2.28 and
3.42 V) it loses 16 of 127 bits at 27 C and at 0 C, and at nominal rails it
loses 7 or 8 bits in four of ten mismatch samples (`make crossings` and
`doc/runs.rst`, output core extracted). On the earlier cells it also made bit errors after a
power-up whose rails settle 10 mV apart, a case not rerun on these cells.

Power is read over the second whole PRBS7 period of the eye bench, bits 143
to 269, once the rail currents have settled: 7.99 mW from VDDL, 5.70 mW from
VDDM and 67.79 mW from VDDH at tt. Denser data than PRBS7 draws much more.

The output is held low until the power-on timer (290 kohm and 10 pF, about
3 us) asserts its ready 3.15 to 3.40 us after the rails start to ramp, over
the corners, tracking cases and mismatch samples of the power-up and mismatch
benches. The enable then releases in the first low bit that follows a high
one. Data is valid from 3.5 us after the start of the ramp, and data sent
before the release, or across it, is lost. The power-up rows hold only for
rails that have stayed at 0 V long enough to discharge the timer, at least
15 us (five time constants). After a shorter power-down the enable comes
back with the rails, before the converters' clears release, and the stack
takes more stress than any power-up figure in the table.

Ten mismatch samples at tt give 1.71 to 1.87 V during the ramp and data burst
(pending) and 1.20 V in the held state (met). With 50 mV pp of 1.1 GHz ripple
at the die the tt eye loses 3, 1 and 1 bits (VDDL, VDDM, VDDH), so the
ripple rows have no edge-by-edge figure there, nor at the slow corners, whose
eyes are closed without ripple (pending). At ff_cold the ripple adds 13.5, 7.8
and 2.0 ps of jitter (against 4 ps) and costs 8.9, 6.3 and 3.3% of the
opening (against 10%). The worst device during data is M2, or P1 at
ff_cold, at the onset of an edge. The three recorded attempts at it are
notes 16 to 18 of `doc/failures.rst`; the lowest, 1.49 V at tt and ff_cold in the stack
bench, came with 5.42 V of swing, and the core keeps a stronger engage for
the eye (note 20). The slow corners lose bits in the input buffer after three
recorded attempts (notes 22 to 24).

The Verilog-A model (`model/loustak.va`) takes its parameters from block runs
of the output core and of the whole chain at the bench's corner, through the
same netlists, and its PRBS7 opening at tt is 2.52 V against 2.39 V for the
transistors (5.3%, against 8%, met; the model's attempts are notes 32 to 35).
Random jitter is estimated from `.noise` at 41 fs rms at tt (datasheet,
section 9).

The drawn core passes DRC and LVS in its own configuration
(`signoff/output_core.toml`, area 42,042 um2). Its row core_swing, the core
alone driven at 10 Gb/s, is met at ff_cold only; the figures are in
`signoff/pending`. With wire resistance extracted too the core loses bits at
tt (note 29), which sign-off does not see.

The eye below is the tt run of the table, drawn by `make figures` from that
run's waveforms (`make eye` draws it from a run of its own).

![PRBS7 eye at 10 Gb/s, typical corner, extracted output core](doc/figures/eye_tt.png)

## Commands

The main job runs the typical-corner eye and draws its plot:

    make eye

The tests of the project's own measurement code:

    make test

The Verilog-A model, built with OpenVAF into `build/loustak.osdi`, and its
PRBS15 eyes and ripple runs at each corner (outside CI):

    make model
    make prbs15

The layout of the output core, built into `build/gds/` with a Python that has
both gdstk and the klayout module (`.ci/run` makes one in `build/venv`), and
its picture:

    make gds
    make layout_figure

The datasheet's pictures, drawn from the waveforms of the last `signoff run`
(`SIGNOFF_RUN`, by default `build/signoff/loustak/spec`):

    make figures

The runs outside CI, whose results are recorded in `doc/runs.rst`:

    make crossings
    make release_sweep
    make rate_sweep

## Sign-off

The project needs the `signoff` command, which judges every row of
`signoff/loustak.toml` against the specification's limits
(`signoff/loustak.limits.toml`, a copy of the locked limits). Its last line is
the verdict, and only SIGNOFF PASS is signed off. Rows not yet met stand in
`signoff/pending` with their figures and reasons, and `.ci/run` prints that
list after each run.

Other tools used: ngspice with the IHP SG13G2 models under `$PDK_ROOT`,
KLayout and its Python module (`$PYTHON_EXE`), Magic and Netgen through
signoff, OpenVAF for the model, gdstk 1.0.2 (installed by `.ci/run`), and Python 3 with numpy,
matplotlib, pillow and pytest (`requirements.txt`).
