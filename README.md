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

The design is described in `doc/`: the review findings and their coverage in
`doc/design_review.rst`, the design failures met so far in `doc/failures.rst`,
and the CPU time of each bench in `doc/cpu.rst`.

## Results

The figures below come from the schematic (kind models in sign-off), with
junction areas and estimated wire loads, from runs of
`signoff sim signoff/loustak.toml BENCH` on this commit's cells at the locked
corners. The specification binds them on the extracted core, which is not
drawn yet, so none of them is a sign-off figure. Rows not met stand in
`signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Bit errors, 127 bits of PRBS7 | 0 | 0 | no eye | 43 | 0 | met at tt only |
| Eye-centre swing (V) | at least 6.0 | 5.72 | no eye | 1.56 | 7.76 | pending |
| Vertical eye opening (V) | at least 4.5 | 0.69 | no eye | -6.91 | 7.05 | pending |
| Total jitter (ps) | at most 12 | 70.3 | no eye | no eye | 23.1 | pending |
| Worst device voltage, data (V) | at most 1.5 | 2.01 | 1.90 | 1.99 | 2.05 | pending |
| Worst device voltage, held states (V) | at most 1.32 | 1.24 | 1.18 | 1.18 | 1.30 | met |
| Worst device voltage, power-up (V) | at most 1.5 | 1.99 | 1.88 | 1.93 | 2.15 | pending |
| Held state after power-up (V) | at most 1.32 | 1.22 | 1.16 | 1.16 | 1.28 | met |
| Power (mW) | at most 110 at tt | 108.7 | | | | met |
| Largest junction forward bias, data (V) | at most 0.4 (project row) | 0.19 | 0.12 | 0.14 | 0.14 | met |

Ten mismatch samples at tt give 1.81 to 1.94 V during the ramp and data burst
(pending) and 1.20 V in the held state (met). With 50 mV pp of 1.1 GHz ripple
at the die, the tt eye loses 7 bits with it on VDDL and 1 on VDDM, so those
points have no added jitter. On VDDH it keeps every bit but adds 12.7 ps and
loses 70% of its opening. At ff_cold the added jitter is 24.6, 3.0 and 5.4 ps
and the eye loss 28, 5.7 and 3.6% (VDDL, VDDM, VDDH). These ripple figures are
from the sign-off run of `.ci/run`, schematic. The Verilog-A model is not built. The stack bench, which drives the
output core from its predrivers alone, reads 1.98 V at tt and 2.05 V at
ff_cold, against 1.5 V (`doc/failures.rst`, note 6).

The eye below is the tt run of the table, drawn by `make eye`.

![PRBS7 eye at 10 Gb/s, typical corner, schematic](doc/figures/eye_tt.png)

## Commands

The main job runs the typical-corner eye and draws its plot:

    make eye

The tests of the project's own measurement code:

    make test

## Sign-off

The project needs the `signoff` command, which judges every row of
`signoff/loustak.toml` against the specification's limits
(`signoff/loustak.limits.toml`, a copy of the locked limits). Its last line is
the verdict, and only SIGNOFF PASS is signed off. Rows not yet met stand in
`signoff/pending` with their figures and reasons, and `.ci/run` prints that
list after each run.

Other tools used: ngspice with the IHP SG13G2 models under `$PDK_ROOT`, and
Python 3 with numpy, matplotlib, pillow and pytest (`requirements.txt`).
