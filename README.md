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

RESULTS_TABLE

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
