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
