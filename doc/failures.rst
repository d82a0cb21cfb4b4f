=======================
Loustak design failures
=======================

Each note gives a failure met while the first cut was built, its cause and
the fix. Figures are from the schematic at tt unless a note says otherwise.

1. Ground port shorted to node 0
================================

The stack bench showed no package bounce at all on the die ground. ngspice
treats a node called ``gnd`` as node 0 everywhere, also where it is the formal
port of a subcircuit, so every cell's ground pin was silently tied to the
board ground. The ground pin of every cell is now called ``vss``. The pin
table of the datasheet lists it as the IP's ground.

2. Rails at 0 V in transient
============================

The first stack run showed every node at 0 V. A SIN source takes its level in
transient from its own offset, not from its ``dc`` value, and the rails'
ripple sources had an offset of 0. The offset is now the rail voltage.

3. Single bits lost in skewed predrivers
========================================

With break-before-make built into the predrivers by skewing the pmos to nmos
ratio of every stage, the engaging path of a domain lagged the releasing one
by 25 to 50 ps, and a single 100 ps bit at the converter never reached the
output. A skew narrows the engaging pulse by twice its size. The low and high
chains are now balanced, and the lead of the releasing edge comes from the
final buffers alone.

4. Slow edges erode single bits in five-stage chains
====================================================

An inverter of this kit at a fan-out of two still has edges of 50 to 60 ps
(the fan-out-of-four delay is 59 ps at tt, from a bench of three inverters).
Through five such stages a single bit shrank until the final buffers no
longer switched. The predrivers now have seven stages at a fan-out of 1.7 to
1.9, which an isolated chain passes without loss.

5. Filtered predriver rails sag in bursts
=========================================

With the predrivers on the 4 ohm, 150 pF domain filters, the eye at tt had 17
bit errors: bursts of transitions drew the filtered spans down and single bits
were lost in the low and high paths. With the predrivers on the package rails
the eye had no bit error (opening 0.79 V, run ``signoff sim signoff/loustak.toml
eye --corner tt``). The predrivers now run from the package rails, and only
the converters keep the filters. This costs rejection of rail ripple, which
the ripple rows measure.

6. The triple stack's turn-on floor
===================================

In the stack bench, with ideal edges at the final buffer inputs swept over
release lead, edge rate and mid lag, no timing brought the worst device
voltage of M1, M2, P1 and P2 under about 1.7 V. At turn-on, P1 conducts once
its source is a threshold above VDDM while Y still sits at VDDL, which puts
the span plus a threshold (about 1.65 V) across it, and M1 mirrors this. The
ties and break-before-make address M2 and P2 but not this onset. The row
``stress_data`` stays pending with its figure until a mechanism that moves X
and Y before the inner sources is added.

7. Timestep too small at the enable's release
=============================================

Two of the first five mismatch samples of the ramp bench stopped with
"timestep too small" at the moment the input buffer's enable released, so
their figures were missing. The enable's last inverters switched about 1.4 pF
of gating devices in a few picoseconds, which turned the whole output stage
of the buffer on in one step. Neither 50 ohm across each package inductor nor
ngspice's rshunt option cured it. With the two inverters ten times smaller
one power-up case at ss_cold still stopped. They are now 0.5 to 1 um wide and
1 um long, so en and enb take a few nanoseconds, and every power-up and
mismatch run goes through the release. The
50 ohm stays in the fixture as the bond wires' loss at high frequency.

8. Ripple on a rail loses bits
==============================

With 50 mV pp of 1.1 GHz at the die on VDDL, the tt eye lost 7 of 127 bits
(1 on VDDM), where the reference run lost none. The predrivers run from the
package rails (note 5), and the reference eye opens only 0.62 V, so a few
picoseconds of ripple-driven delay close it. The ripple rows stay pending
until the eye itself is open with margin.

9. Input buffer loses single bits at the slow corners
=====================================================

At ss_hot the eye bench shows no eye: dp and dn miss single bits after long
runs, while the converters follow whatever dp gives them. The buffer's seven
inverter stages with cross-coupled pairs add about 330 ps of delay at ss, and
the pairs' hysteresis swallows a short pulse. A rework with a pmos-loaded
first stage and four plain inverters passed single bits at all four corners in
its block bench (smallest pulse 1.21 V high and 81 ps wide at ss_hot), but the
whole eye at ss_hot still slipped bits with VDDL sagging to 1.11 V, and the
power at tt rose to 111.5 mW, above the specification's 110 mW. It was not
taken. The data row stays pending at the slow corners.

10. Duty-cycle error of the first converter
===========================================

The first converter's q rose 14 to 18 ps after dp and fell 25 to 29 ps after
it. Its set and reset gates rested at 0 V and rose to 0.76 V, so the PMOS of
each set and reset pair saw 1.2 V of gate drive and the NMOS 0.76 V. The
predrivers carried that error to the output. Each gate now rests in the middle
of its domain: the keeper holds the low domain's gates at 0.16 and 1.04 V and
the mid domain's at 1.48 and 2.12 V, and the kick matches the follow ratio
(0.73 and 0.54 measured). The converter bench at tt gives a rise minus fall
of 0.06 ps in the low latch and -0.9 ps in the mid latch (schematic).

11. High converter stuck with NMOS set devices alone
====================================================

The high converter was first built with NMOS set and reset devices and a
cross-coupled PMOS load. Its NMOS gates follow the mid latch and can step only
about 0.45 V (at most 0.39 of the swing, so that they rest off), which gave
0.7 V of gate drive. Against an 8 um PMOS load held fully on, qhb stopped at
2.65 V and 13 of 66 edges were lost, in a development copy of the converter
bench with 300 fF loads in place of the output core, at tt. With a weaker load
the rising node took 60 to 80 ps. The set and reset pairs of the high domain
now have PMOS devices of their own, kicked through their own capacitors.

12. High PMOS gates that follow their own latch
===============================================

A PMOS gate in the high domain cannot follow the mid latch and still turn
off. Following the converter's own latch at the kick ratio makes a latch with
no healing, so a missed edge would stay until the data changes. Following it
at a lower ratio than the kick (0.3 against 0.6, with a 4 ns time constant)
let the gate wander with the data density, between 2.80 and 3.49 V, so the
PMOS reached only 0.8 V of gate drive and q rose in 64 ps against 16 ps for
its fall (same development bench, tt). The PMOS gates now follow the own
latch at 0.35 and the mid latch at 0.22, which is 0.57 of the swing while the
latches agree and 0.35 while they disagree. The NMOS and PMOS are 80 and
72 um. The converter bench at tt gives the high latch a rise minus fall of
4.4 ps and a jitter of 6.5 ps (schematic). A high latch forced against the
mid one healed within 0.6 ns at all four corners (development run with the
latch held by an initial condition), and case 8 of the static bench holds
such a start for 2 us.

13. Self-noise of the filtered rails
====================================

With 5 ohm and 300 pF filters for the converters and predrivers, the filtered
spans moved by 18 to 26 mV pp during PRBS7 at tt, against 2 to 7 mV on the
package rails behind the decoupling, and the jitter at the high and mid
final-buffer inputs rose by 2 to 3 ps (same development bench). The filters
are now 2.5 ohm and 600 pF, which keeps the 1.5 ns time constant (about 20 dB
at 1.1 GHz) and halves the droop.

14. Single bits lost from a 500 ohm latch source
================================================

The stack bench feeds the predrivers from latch-like sources. Behind 500 ohm
the predrivers' first stage (16/36 um at the time, sized for final buffers of
400 to 510 fF) lost both single ones at tt (swing 3.70 V, schematic, ``signoff
sim signoff/loustak.toml stack --corner tt``). Behind 250 ohm every bit
arrives at tt and ff_cold, which is closer to the converter's set devices,
so the bench uses 250 ohm.

The figures of notes 15 to 18 come from the stack bench at the corner named,
schematic, with the predriver sizes of that time (low and high 16/36 and
36/84 um, mid 6/14 and 16/36 um, mid delay 12/28 and 28/64 um).

15. Starting point of the stack attempts
========================================

The first cut's core resized for the new predrivers (final low buffer 50/100
um, high buffer 170/30 um, M1 and M2 100 um, P1 300 um, P2 200 um, mid buffer
100/50 um) read 2.01 V at tt (Vds of M2, swing 6.22 V), 2.08 V at ff_cold
(M2, 7.70 V) and 1.99 V at ss_cold (P2, 4.48 V). The release never led (-33 to
-11 ps at tt), so the engaging inner source pulled before the other side had
let go.

16. Stack attempt 1: shaped drive
=================================

The engaging device of each final buffer (the low buffer's NMOS and the high
buffer's PMOS) was turned on through a 74 ohm rppd and turned off at once by a
small device on the other side's input, which is the complement. The
releasing devices were made the stronger (100 um PMOS, 60 um NMOS), so that
they also carry the pre-pull of the output. The mid node moved in two steps: a
small inverter from mid pulled gm a few tenths of a volt first, and the main
mid buffer followed through an rppd.

The figures were 1.80 V at tt (Vds of P2, swing 5.64 V), 1.95 V at ff_cold
(P2, 7.22 V) and 1.74 V at ss_cold (P1, 3.73 V). It fell short because a slower
engage trades swing for stress at every setting: with 147 ohm on both
engaging gates the figure at tt was 1.73 V but the swing 4.48 V. The gates of
M1 and P1 are fixed, so an inner source that sags or lags leaves them little
drive (P1 had 0.6 V of gate drive at ss_cold with sh at 2.88 V). On falling
edges the release still lagged the engage by up to 16 ps, because sh carries
the pre-pull current of the output. The early mid step moved nothing
measurable (1.863 V with it and without it at tt) and was dropped.

17. Stack attempt 2: x and y pre-pulled
=======================================

A 130 um PMOS draws x towards VDDL + \|Vtp\| and a 60 um NMOS draws y towards
VDDM - Vtn. Their gates cx and cy come from a second mid-domain driver, a NOR
and a NAND of the mid input and an earlier copy of it, so that cx falls at the
start of a falling edge and rises again only once the main mid step has come,
and cy is the mirror. Both devices are off in either held state.

Fed from the core's mid input alone, the step came 20 to 50 ps after the
engage, because the mid input arrives two inverters after the low and high
inputs: 1.78 V at tt (Vds of P1, swing 5.29 V), 1.83 V at ff_cold (M1, 7.12
V) and 1.76 V at ss_cold (P1, 3.49 V). The core was then given the mid
predriver's output ahead of mid_delay as a second input pair (midep and
miden), from which the NOR and NAND take their early input. cx and cy now
fall about 15 ps ahead of the release at tt. With the low buffer's engage
behind 164 ohm, the high buffer's behind 41 ohm, and release devices of 140 um
(PMOS) and 100 um (NMOS), the figures were these.

========= ============ ========= ========= ===============
Corner    Worst device Figure    Swing     Release lead
========= ============ ========= ========= ===============
tt        Vds of M2    1.49 V    5.42 V    3 to 31 ps
ff_cold   Vds of M2    1.49 V    7.33 V    4 to 18 ps
ss_cold   Vds of M1    1.56 V    3.53 V    bits lost
ss_hot    Vds of M1    1.55 V    3.52 V    bits lost
========= ============ ========= ========= ===============

This is the lowest stress of the three attempts. It meets 1.5 V at tt and
ff_cold but not at the slow corners, where the bench loses single bits, and
its swing at tt (5.42 V) misses the specification's 6.0 V. The engage delays
and the release devices set one trade between stress and swing, about 0.1 V
of stress for every 0.3 V of swing at tt: with the low buffer's rppd at 110
ohm, the high buffer's at 21 ohm and release devices of 100 and 80 um, the
same core gave 1.67 V and 6.02 V at tt, 1.68 V and 7.21 V at ff_cold and
1.65 V and 3.71 V at ss_cold. A faster mid predriver (10/24 and 32/72 um)
gave 1.50 V and 5.86 V at tt, but mid then led at ff_cold (it crossed its
middle at an output of up to 2.58 V on falling edges) and M2 reached 1.57 V
there.

18. Stack attempt 3: mid node following the output
==================================================

The main mid buffer was split into series pairs, one device on the early mid
input and one on mid, so that gm floats from the moment the early input
switches until mid follows, about 80 ps at tt. A 150 fF cap_cmim from the
output to gm, about a third of gm's charge, then moves gm with the output
while it floats. Every device stays in its own domain, and no path conducts in
a held state. On the core of note 17 the figures were 1.73 V at tt (Vds of
P2, swing 4.68 V), 1.79 V at ff_cold (P2, 6.54 V) and 1.76 V at ss_cold (P2,
3.17 V). gm stayed within 0.17 V of its rails. With 74 fF the figure at tt was
1.70 V, and without the capacitor 1.68 V.

It fell short for three reasons. While gm floats it follows x and y through
the gate capacitance of M2 and P2, which is larger than the capacitor, and x
and y lead the output. The series pairs halve the main mid step's drive, so gm
reached its new rail late and P2's Vds rose at the end of a falling edge (mid
crossed its middle at an output of 0.77 to 2.70 V). The capacitor also loads
the output and slowed the edges from 55 to 77 ps at tt. The worst device of
note 17's core is M2 or M1 at the onset of the engage, before the output has
moved, which a mid node that follows the output cannot reach.

19. Floating middle node of the pre-pull driver
===============================================

In the first version of attempt 2 the NOR's series PMOS had the late input
next to the supply. Its middle node floated once both devices were off, was
kicked above VDDM (a junction forward-biased by up to 0.24 V), and left 1.38
to 1.47 V across the device next to the output in the held states at tt,
ff_cold and ss_cold. The late input now drives the device next to the output,
so that the middle node follows the output down before it is cut off, and a
2 um NMOS (a 4 um PMOS in the NAND) holds the node while the output is held.
The held states of the stack bench are then at most 1.29 V at ff_cold.

20. The kept core trades stress for swing
=========================================

With the core of note 17 the whole eye at tt had one bit error, 5.19 V of
swing and 0.13 V of opening (``signoff sim signoff/loustak.toml eye --corner
tt``, schematic), which would have lost the met row ``data_typical``. The
core keeps the pre-pull of note 17 with a stronger engage: the low buffer's
rppd at 110 ohm, the high buffer's at 10 ohm, and the release devices at 140
and 100 um. The stack bench then reads 1.65 V at tt (Vds of M2, swing 6.31 V),
1.68 V at ff_cold (7.65 V) and 1.62 V at ss_cold (3.60 V), schematic, with
the predriver sizes of the top netlist. The stress rows stay pending with the
best figures of note 17 beside the figures of this core.

The figures of notes 21 to 27 come from the input buffer bench
(``signoff sim signoff/loustak.toml input_buffer --corner CORNER``) or from a
development copy of it with the same fixture, pattern, 300 mV pp at the pads
and 330 fF on each output, as each note says. All are schematic.

21. CML second stage with a divider into a small inverter
=========================================================

A second CML stage (0.35 to 0.45 V swing) fed a 2 k/4 k rppd divider with a
38 fF speed-up capacitor onto a 3/6.6 um inverter, then five inverters at a
fan-out near 1.8. In the development copy at tt the first inverter's output
crossed 22 to 40 times of 68 and dp lost bits. The divider left 0.12 to
0.19 V either side of the trip point, so the first inverter ran at about a
third of its drive. Not kept.

22. Slow corners, attempt 1: resistor-loaded conversion stage
=============================================================

The second stage became two resistor-loaded NMOS (400 ohm loads, 20 ohm
common source resistor) swinging 0.19 to 1.06 V around the 0.6 V trip point,
into a 10/22 um inverter and five more stages. The bench gave every edge at
tt (226 ps, 18.8 ps pp at dp, 13.3 mA), 27.0 ps pp and a rise minus fall of
19.1 ps at ff_cold, and lost 71 edges at ss_hot and 70 at ss_cold. The stage
switches where its NMOS threshold meets the pad pair's common mode, not at
the pair's crossing, so its output sat at 0.52, 0.60 and 0.67 V at ff_cold,
tt and ss against trip points of 0.63, 0.60 and 0.57 V. A PMOS beside each
load, a pull-down from the other phase, a common source resistor of 30 or
41 ohm and a skewed CMOS second stage were each tried in the development
copy and each lost edges or moved the duty cycle further.

23. Slow corners, attempt 2: compensated divider kick
=====================================================

A steered second stage (0.36 to 1.15 V) drove a divider of 0.80 to 0.89 with
a speed-up capacitor four to seven times the gate onto a 6/13 um inverter, so
that the swing lands centred on its trip point. In the development copy the
inverter's input carried 2.3 ps pp at tt, but the first inverter added 30 to
40 ps of data-dependent delay and dp lost edges at tt in all nine sizings
tried (ff_cold carried every edge with 13.2 ps). ss_hot lost edges in every
sizing. The gate swung only 0.28 to 0.33 V either side of the trip point,
so a 30 mV centring error lost edges, and the divider's 100 to 250 ps time
constant carried the pattern into the next bit.

24. Slow corners, attempt 3: PMOS-loaded conversion stage
=========================================================

The second stage's loads became 9 um PMOS with their gates on vss, so that
its balance point tracks the next inverter's trip point (within 30 mV at the
four corners, against 0.21 V with rppd loads). Note 42 later moved their
gates to 0.2 V. The bench gave every edge at tt (233 ps, rise minus fall
1.5 ps at dp, 18.7 ps pp at dp, 22.9 ps edge into 330 fF, 11.5 mA) and
ff_cold (184 ps, 9.8 ps pp), and lost 84 edges at ss_hot and 82 at
ss_cold. Jitter grows by about 3 ps a CMOS stage, from 2.4 ps at the pad
pair to 17 ps at the fifth stage, and
pinning the CMOS rail with an ideal source left it unchanged, so it is the
stages' own intersymbol interference. At ss_hot the PMOS loads are weak, the
stage's rise lags its fall by 16 ps, and isolated bits die in the NAND and
NOR stage. Cutting the taper to four stages gave 42.1 ps at tt in the
development copy. The data rows at the slow corners stay pending after these
three attempts.

25. Delay change of the input buffer with VDDL
==============================================

With 1.1 GHz ripple on the package VDDL (42 mV pp at the die) the bench gives
0.21 ps per mV at tt and 0.09 ps per mV at ff_cold, against a budget of about
0.01. A hundred times more filter capacitance left it at 0.20 ps per mV; an
ideal ground bond wire in a development fixture brought it to 0.044 ps per
mV. The ripple reaches timing as ground bounce: the 400 pF CMOS decoupling
drives about 10 mA of ripple current through the package ground, the die's
vss moves against the board-referenced pads, and the resistor tail and the
conversion stage do not reject it. A mirror tail (0.12 ps per mV) moved the
duty cycle with its reference, and 5 or 8 ohm filters let the CMOS rail sag
with the pattern (25.9 and 33.1 ps at dp). A fully differential conversion
stage is the fix that remains.

26. Enable released as the data rises
=====================================

The release latches were changed three times, each run with the enable
bench at tt (four data phases a quarter of the 200 ps cycle apart). With
qualifiers from the first inverters' outputs and a weakly kept latch, the
enable rose after the data had turned high at the NAND and the first dp bit
was about 30 ps short. With qualifiers from the CML outputs, the latch node
hovered near 0.7 V over several bits and dp made a runt of 0.63 V. With small
latch nodes and buffered outputs, the set path no longer flipped the latch
within one bit. Then at ff_cold a second latch set partway in one low bit
hovered through the next high bit and dn made a runt. The qualifiers are now
the first inverters' outputs, the set path is 10 and 6 um into enb, and the
keepers are 1 and 2 um, so that a set cut short by the data is finished or
undone within the bit. The bench then gives 149 whole edges and no runt at tt
and ff_cold.

27. Input common mode away from 0.9 V
=====================================

The bench at tt with the pads' common mode at 0.8 and 1.0 V (``make
crossings``) loses 66 of 131 edges at both. The pad pair's tail is a
resistor, so its current moves by about 0.3 mA per 50 mV of common mode,
which moves the pair's output common mode by about 70 mV, and the
pseudo-differential conversion stage, whose PMOS loads are nearly current
sources, has a high common-mode gain. An NMOS mirror tail carried every edge
at 1.0 V but lost edges at 0.8 V, where it runs out of headroom. PMOS loads
with their gates on a resistive average of the outputs left the rise 35 ps
behind the fall (development copy). An AC-coupled, self-biased first
inverter in place of the conversion stage lost every edge in a development
copy at tt, because the pad pair's single-ended swing of 0.25 V gave it too
little overdrive and its bias settled over about 13 ns. A 1.3 mA mirror tail
under the conversion stage lost every edge at tt, ff_cold, ss_hot and at
both common modes (input buffer bench and ``make crossings``), because two
current sources then set the stage's output level, which settled near 0.95 V,
far above the next inverter's trip point. The common-mode
range stays open: the input buffer works only near 0.9 V, and the crossing
is listed in ``signoff/pending``.

The figures of notes 28 and 29 come from the core bench (``signoff sim
CONFIG core --corner tt``) on a development configuration of the drawn
core, against a copy of the core's schematic taken while the stack attempts
were still running. They are extracted unless a figure says schematic.

28. Full-height routing tracks slowed the extracted core
========================================================

The first drawn core ran every routing track of a side (Metal3, 1 to 2 um
wide) over the whole height of the side, about 240 um, and the input nets of
the two sides crossed the centre line on Metal2 buses about 100 um long and
0.6 um apart. The core bench lost 6 bits (swing 5.02 V, opening -0.77 V),
against no bit error and 5.70 V on the schematic. Magic found 119 fF on out,
100 to 147 fF on y, sh, gm, sl and the inputs, and 33 to 35 fF between lowp
and lown and between highp and highn, which switch in antiphase. Each net's
track now covers only the rows that it serves, a rail column sits between
each pair of switching columns, and the input columns are next to the centre
line. Wiring capacitance fell to 67 fF on out and 21 to 28 fF on the inputs,
and the bench gave no bit error, 5.53 V of swing and 2.12 V of opening.

29. Wire resistance that the sign-off extraction leaves out
===========================================================

Sign-off extracts wire capacitance only (``parasitics = "c"``). A copy of the
configuration with ``parasitics = "rc"`` lost 8 bits at tt in every variant of
the drawing tried, against none with capacitance only.

The following table compares the variants.

===============================================  ==========  =======  =========
Run                                              Bit errors  Swing    Opening
===============================================  ==========  =======  =========
schematic                                        0           5.86 V   1.66 V
extracted C, 2 um rails, 1 um signal tracks      0           5.54 V   0.68 V
extracted RC, the same layout                    8           4.59 V   -1.21 V
extracted C, 5 um rails, 2 to 3 um tracks        0           5.45 V   0.35 V
extracted RC, the same layout                    8           4.88 V   -0.73 V
extracted C, 3 um rails under TopMetal1 stripes  0           5.45 V   0.34 V
extracted RC, the same layout                    8           4.91 V   -0.66 V
===============================================  ==========  =======  =========

Solved from the RC netlists, the vss pin is 4.4 ohm from the low buffer's
sources with the TopMetal1 stripes, and the gate nets gm, cx and cy and the
inputs are 12 to 40 ohm from their drive points. The rest is spread over
contacts, single-contact gates, the Metal2 gate straps and the buses to the
centre line. The TopMetal1 version is kept. A rail grid on the top metals fed
from the pads and gates contacted at both ends are the next steps, and the
core's figures carry an uncertainty of about 0.5 V of swing until an RC run
holds at every corner. This stands in ``signoff/pending``.

30. Merged fingers simulate faster than the schematic
=====================================================

Magic writes each finger of the drawn core as a device of its own (370 MOS
instances against 52 devices in the schematic), which makes every bench with
the extracted core several times slower. A netlist with each group of
parallel fingers merged into one device (same nets, total width, total
junction areas and perimeters, ng set to the finger count, every wiring
capacitor kept) ran the stack bench at tt in half the time, but gave 6.75 V
of swing and 4.71 V of opening, against 5.65 V and 1.27 V for Magic's
netlist and 6.26 V and 3.21 V for the schematic (``signoff sim
signoff/loustak.toml stack --corner tt``, with and without ``--schematic``,
and the merged netlist through the cell's ``extracted`` key). The device
totals of the two netlists agree, and four 10 um fingers against one 40 um
device with four fingers differ by 0.7% in a discharge test, so the gap is
not explained. A netlist that reads better than the schematic is not a
sign-off netlist, so the benches simulate Magic's netlist as it is.

31. Static bench without an operating point at ss_hot under KLU
===============================================================

With KLU in the sign-off options, the third held state of the static bench
(rails at the 20 mV tracking limit, the latches high) found no operating point
at ss_hot: "Transient op failed, timestep too small", so the row had no value
at that corner. The sparse solver finds it. The static bench now selects the
sparse solver itself, and gives 1.18 V at ss_hot (``signoff sim
signoff/loustak.toml static --corner ss_hot``), as it did before KLU.

32. Model attempt 1: one pole for the output core
=================================================

The first model drove the output from a rail-referred source behind the
core's held-state resistance, through one linear pole fitted to the core
run's 20 to 80% edge, with the chain's latency and timing spread fitted from
the ladder run. At tt its PRBS7 opening was 3.64 V against 2.23 V for the
transistors (63%), with 31 ps of jitter against 46 ps. A single pole starts
fast and settles slowly, while the core's step is nearly a ramp: 80 ps from 5
to 50% and 77 ps from 50 to 98% on the rising edge. Lone bits rose too far.

33. Model attempt 2: a slewing drive
====================================

The core pole became a drive that slews at a fitted rate and settles with a
second constant, fitted to the 20 to 80% edge and the 50 to 95% tail. The tail
of the transistors (51.5 ps mean) is shorter than a pure ramp into the
modulator's LC load can give (53.9 ps), so the settling constant stopped at
its bound. The opening was 3.36 V (51%), the swing 6.31 V against 5.61 V and
the jitter 48 ps. A slewing voltage source still starts each edge at full
rate, whereas the stack's current grows as its final buffer engages.

34. Model attempt 3: the stack as a current-limited switch
==========================================================

Each stack became a device whose saturation current follows the drive ramp,
with the held-state resistance in triode, and the ramp was fitted so that a
lone one-bit after a long run reaches the height that the core run gives.
That height is 0.51 of the swing in the core run, whose ideal drive holds the
mid inputs 60 ps behind the others, but 0.68 in the ladder run through the
real predrivers, and 0.70 on the lone ones of the PRBS7 eye. The model, built
to the core run's lone bit, opened to 0.30 V (87%). The core run is therefore
pessimistic on lone bits, which also bears on the core_swing row that the
core bench judges.

35. Model attempt 4: the lone bit from the ladder run
=====================================================

The ramp was fitted to the lone bit of the ladder run (0.68 of the swing)
instead, with the stack current still fitted to the core run's 20 to 80%
edge. This is the kept model. At tt its PRBS7 opening is 2.55 V against
2.23 V (14.5%, against 8%), its swing 5.97 V against 5.61 V, and its jitter
62 ps against 46 ps (``signoff sim signoff/loustak.toml model --corner tt``,
model against the transistors with the output core extracted). The model's
jitter is too high and its swing too high, so its lone bits reach further
while its edges wander more: the chain's timing spread is fitted as one
linear pole ahead of the converters, which also spreads edges that the
transistors' converters regenerate. The fourth change was made before the
three earlier ones had been written down, and no further change followed it.
The row stayed pending with this figure until the input buffer of note 42
raised the transistors' opening at tt to 2.39 V, against which the same
model opens to 2.52 V (5.3%, met, sign-off run of ``.ci/run``).

36. Model operating point and last time step
============================================

Two model runs failed before any figure came out. A tanh slew written
directly in the core node's equation has a Jacobian that vanishes far from
the solution, and Newton's method overshot from the zero initial guess until
the operating point failed. The slope is now carried by a node of its own, so
that the static equation is linear. Separately, with a smooth output the
transient steps grew to tens of picoseconds, and the last step, cut to land on
the stop time, was too small to take ("timestep too small" at exactly the stop
time). Model runs now limit the step to 2 ps.

37. Ripple post stopped on a closed reference eye
=================================================

At ss_hot, whose eye is closed, the ripple bench's post printed the added
jitter and then stopped with "reference eye is closed" from the eye-loss
measurement, so the run's figures were void and the ripple rows had no value
there. Eye loss is a share of an open eye, so a closed reference now gives the
added jitter and a note in place of the eye loss (14.6, 10.4 and 4.2 ps at
ss_hot on VDDL, VDDM and VDDH in the last sign-off run). The same rule now
serves the post, the datasheet's ripple picture and the model's ripple runs.

38. Power read before the rail currents settle
==============================================

The eye bench read power over its judged bits, the first PRBS7 period after
the operating point, while the current that the high domain returns into
VDDM and the VDDH draw were still rising. On the cells before the present
chain (seven-stage predrivers on the package rails) it read 108.7 mW there,
and with a second whole PRBS7 period it read 110.16 mW over that period
(VDDL 22.44 mW, VDDM 16.56 mW, VDDH 71.16 mW), against the specification's
110 mW, with VDDM sinking about 6.9 mA on average (``signoff sim
signoff/loustak.toml eye --corner tt``, schematic). The row had passed only
on the unsettled period.

The eye bench now runs a second whole PRBS7 period after the judged one
(pattern ``prbs7_10g_settled``, bits 143 to 269) and reads power over it. The
present chain, with two-inverter predrivers and the converters and
predrivers behind the supply filters, reads 81.3 mW there at tt (VDDL
8.17 mW, VDDM 5.36 mW, VDDH 67.78 mW), against 81.1 mW in the first period,
and VDDM delivers 2.23 mA on average instead of sinking, so the high
domain's return no longer exceeds what the mid domain draws from VDDM (the
same run with the output core extracted). Every eye figure of that run
equals the figure over the first period alone. The eye bench's stress is
read over the whole run, so it now covers both periods. In the sign-off run
it reads 1.92 V at ss_hot and 1.84 V at ss_cold (Vgs of P2), against 1.88
and 1.72 V over the first period alone, and is unchanged at tt and ff_cold.

39. Waveform files of a whole sign-off run
==========================================

A whole ``.ci/run`` on a clean clone left 16 GB in ``build/``, 15 GB of it
the waveform files of the spec check (5.8 GB of them in the ripple bench).
The landing run of the same commit stopped after the spec check, with a
fault's ``signoff`` exiting with 120 (the code Python gives when it cannot
flush its output at exit) and a traceback in the output core's
configuration. That machine's free disk was not printed, so a full disk is
the likely cause but was not seen.

Two things made the files large. The kit's MOS models add three internal
nodes a transistor, 1,800 of the 2,060 vectors of the eye bench, and no
measurement reads them. The converter bench saved its nodes with a save
command, which ngspice drops at a reset, so its second run saved every node
(225 MB against 3.8 MB for the first). The benches that save every node now
carry ``.save nointernals``, and the converter bench's list is a ``.save``
card, which stays through a reset. The eye bench's file at tt fell from
475 MB to 71 MB and the converter's second file to 3.8 MB, with every figure
unchanged to the last printed digit (``signoff sim`` of each bench at tt).
``.ci/run`` now prints the free disk before and after the sign-off runs.

40. Input buffer pulses narrowed at the high rail limit
=======================================================

At typical process with the rails at 1.26, 2.52 and 3.78 V and 85 C the eye
loses 11 of 127 bits in both PRBS7 periods, with 5.45 V of swing and an
opening of -4.85 V (``signoff sim benches/crossings.toml eye --corner
tt_hot_high``, output core extracted). The chain itself is not the cause.
The converter bench at the same corner, which drives dp and dn from a 35 ohm
source, misses no edge and keeps its kick margin. dp and dn, however, reach
the converters with their isolated high pulses cut to 66 and 46 ps, so each
converter's q and qb stay high too long and the predrivers drop the isolated
lows that follow.

The error starts at the first inverters' input, whose slow rise (75 ps from
0.3 to 0.9 V) fell behind its fall as VDDL rose, and the CMOS taper after
them widens any pulse error it is given. The rail, not the temperature, set
it: onep's shortest high and low pulses were 101 and 87 ps at tt, 101 and
85 ps at 85 C with nominal rails, and 113 and 77 ps at 1.26 V and 27 C.
Note 42 traces it to the balance of the conversion stage's pull-down and
loads, and mends it. These figures, and the widths below, are from
development runs of the input buffer alone on PRBS7 with every node saved
(schematic), which the project does not keep.

41. Typical high rail, attempt 1: cross-coupled input buffer sides
==================================================================

Both sides narrow their high pulses, so at each edge one side is late and
the other early by the same amount, and cross-coupled inverters between the
two sides pull those edges together. Pairs of 3/5 um at the first inverters
and 10/22 um at the fifth stage left the shortest pulse of dp and dn at 79 ps
at tt_hot_high, 74 ps at tt and 90 ps at ff_cold. The eye at tt_hot_high then
had no bit error (6.12 V of swing, 2.94 V open), and tt kept none, but at tt
the opening fell from 2.23 to 1.77 V and one judged edge found no crossing,
so the eye had no jitter (``signoff sim benches/crossings.toml eye --corner
tt,tt_hot_high``). The whole sign-off run of that circuit (``.ci/run`` on a
clean clone) failed. The eye and eye_fast benches found no operating point
at ss_hot ("timestep too small"), so forward_data had no value there, the
noise bench gave no estimate at two corners, and the model bench stopped on
the transistors' missing jitter at tt. The change was taken back.

Stronger pairs add hysteresis. A 14/31 um pair at the fourth stage cut dp's
high pulses to 39 ps at tt_hot_high. A pair at the first inverters alone,
5/7 um, left 62 ps low pulses on dn at tt, and a pair at the fifth stage
alone, 13/28 um, left 60 ps high pulses on dn at tt_hot_high. A cross-coupled
PMOS lift on the conversion stage lost edges with the rails at their low
limit and 0 C, and a larger conversion-stage tail or PMOS loads gated from
the pad pair's tail lost edges at tt (input buffer probe runs).

42. Typical high rail, attempt 2: load gates biased from the pad pair's tail
============================================================================

The conversion stage's pull-down NMOS take their gates from the pad pair's
outputs, whose common mode hangs from the CML rail and so follows VDDL one
for one, while the PMOS loads had their gates on vss. The stage's 20 ohm
tail current rose by 42% from 2.23 mA at 1.14 V and 0 C to 3.16 mA at
1.26 V and 27 C, and onep's high pulses, which follow the stage's low ones,
lengthened with the rail (input buffer probe runs, schematic).

The loads' gates now sit at 0.2 V, divided by 0.71 from the pad pair's tail.
The tail is the pads' 0.9 V common mode less the pair's gate voltage, which
the rail does not move, so the loads' overdrive, like the pull-down's, is a
fixed voltage below the CML rail. A 0.9 pF MIM capacitor holds the divided
node, and the loads are 15.2 um instead of 9 um to keep the balance at tt.
In the probe runs onep's shortest pulses are then 92 to 104 ps high and 83
to 89 ps low at every typical-process case from 1.14 V and 0 C to 1.26 V
and 85 C (86 to 112 and 73 to 96 ps before). The sign-off run of
``.ci/run`` on a clean clone, with the output core extracted as in every
figure below, gives 0 bit errors at tt (5.65 V of swing,
2.39 V open, 45.8 ps) and at ff_cold (7.45 V, 6.72 V, 15.5 ps), 21 and 22
errors at ss_hot and ss_cold, and 81.5 mW at tt. In ``make crossings`` the
eye carries PRBS7 without an error with every rail at its high limit and
85 C (6.04 V, 3.05 V open, 37.5 ps; 11 errors before) and at nominal rails
and 85 C (5.39 V, 0.78 V open, no jitter value because one judged edge
finds no crossing; 5 errors before), and loses 16 bits with every rail at
its low limit at 27 C and at 0 C (18 and 19 before), a failure whose cause
has not been analysed.

The load width is a trade between tt and ff_cold, because fast devices make
the loads stronger against the pull-down. At ff_cold jitter rose from 13.2
to 15.5 ps, and with 50 mV pp of 1.1 GHz ripple on VDDL the added jitter
from 9.9 to 13.5 ps and the eye loss from 4.7 to 8.9% against 10%. With
15.5 um loads that eye loss was 11.4% (``signoff sim signoff/loustak.toml
ripple --corner ff_cold``), and with 15 um the eye at nominal rails and
85 C lost 7 bits (``signoff sim benches/crossings.toml eye --corner
tt_hot``). At ss_cold the
worst device voltage during data rose from 1.84 to 2.05 V and the swing fell
from 3.82 to 3.52 V, where bits are lost in any case.

The noise bench's edge transient ended at 1.25 ns. At ss_hot the mid delay's
second rising crossing in the judged part came at 1.252 ns on these cells,
against 1.248 ns on the earlier ones, past the end, so the bench gave no
estimate. It now ends at 1.45 ns.

Other changes were tried in input buffer probe runs first and not taken to
the eye. A mirror-loaded stage for each output moved onep's high pulses by
under 10 ps between corners, but its mirror was too slow for a 100 ps bit:
the high pulses were 108 to 125 ps and the low ones 37 to 82 ps, and dp lost
edges at tt. A tail mirrored from a copy of the load, to fix the ratio of
pull-down to load current, sat in triode at 0.1 V, lost edges at a ratio of
1.8 and left onep's high pulses at 56 to 84 ps at 2.8. Load gates on a
replica of the pull-down made the load current rise with the rail faster
than the pull-down's, and lost edges at tt at every replica size tried.
First inverters of half the width moved onep's high less low pulse by 47 ps
from 1.14 V and 0 C to 1.26 V and 85 C, against 48 ps before, so the load on
the stage does not set the rail dependence. With the gates at a fixed 0.3 V,
near the tail's own 0.28 V that note 41 tried, the loads had too little
overdrive at the low rail and 0 C, and dp lost edges there.
