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
