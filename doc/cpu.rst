==================
Loustak bench time
==================

1. Time of each bench
=====================

Every bench runs ngspice on one thread. The table below gives the time of
one run, read from the files of its run folder, in the sign-off run of
``.ci/run`` on eight cores with every run of the sign-off sharing them. The
whole-circuit benches simulate the extracted output core, which Magic writes
as 370 single-finger transistors against 52 devices in the schematic, and
which made them three to ten times slower than on the schematic.

The following table lists the benches of the locked and project rows, timed
with ngspice's default solver before the configurations moved to KLU.

=========== ================================================ ========== =======
Bench       Analyses                                          Runs       Time
=========== ================================================ ========== =======
eye         op, 15.2 ns transient at 1 ps output step         4 corners  338 s
eye_fast    op, 12.4 ns transient                             4 corners  309 s
static      four 50 ns transients, three of 2 us, one 2.2 us  4 corners  175 s
powerup     5 us ramp, then about 3.5 us with a burst         12         371 s
mismatch    as powerup, one mismatch sample                   10         387 s
ripple      op, ac at 1.1 GHz, two 15.2 ns transients         12         708 s
converter   two 15.2 ns transients of the chain and core      4 + 10     600 s
=========== ================================================ ========== =======

The eye bench has since grown to a 27.9 ns transient, a second PRBS7 period
over which power is read, and the table's time for it is from the shorter
run. The converter bench also runs four times more for the planted mid-path
fault.
A whole sign-off run holds about 500 CPU minutes, and ``.ci/run`` took 85
minutes on eight cores on a clean clone, against the 30 minutes that CI aims
at. The
stack bench (1 to 2 s on the schematic core, about 60 s extracted) and the
runs of ``make crossings`` and ``make release_sweep`` are not in the
sign-off run. The release sweep takes about 140 s a phase, 51 phases a
corner.

2. Sparse solver
================

Both configurations run ngspice with its KLU solver (``klu`` in the
options of ``[spice]``). The eye bench at tt on the extracted core took
124 s with KLU against 280 s with the default solver, three runs sharing
eight cores, and printed the same figures to the last digit (``signoff sim
signoff/loustak.toml eye --corner tt --samples 0``). A 5 ps print step in
place of 1 ps saved only 10% and moved the opening by 56 mV, so the step
stays at 1 ps. One run each of the following benches at tt with KLU,
four sharing eight cores, printed the figures of the runs with the default
solver and took the times below.

=========== ==================== =======
Bench       Run                  Time
=========== ==================== =======
converter   one sample           184 s
powerup     three tracking cases 135 s
static      one corner           59 s
core        one corner           41 s
=========== ==================== =======

The first whole ``.ci/run`` with KLU took 34 minutes on a clean clone with
an empty HOME, against 85 minutes with the default solver, while one more
simulation at a time shared the cores for part of the run. With the model,
core step and noise benches and the final buffer fault added, a whole run
took 37 minutes, 32 of them in the spec check and 3.3 in the faults, on
eight cores with nothing else running. The static bench
lost an operating point at ss_hot under KLU (``doc/failures.rst`` note 31)
and now selects the sparse solver itself, which takes 119 s at ss_hot against
72 s for the tt run under KLU.

3. Model and noise benches
==========================

The model bench runs the output core once (about 45 s at tt), the whole
driver on the ladder pattern four times (about 50 s each), about 180 model
runs of a fraction of a second each for the fit, one model eye and one
transistor eye (about 125 s). It took 410 s at tt and 231 s at ff_cold up to
its figures, sharing eight cores with other runs (``signoff sim
signoff/loustak.toml model``), and runs at tt alone in sign-off, because its
row is judged there. The core step bench is the model bench's core run on its
own, about 45 s, and runs once more for the planted final buffer fault after
the layout is drawn again. The noise bench runs seven analyses on the sparse
solver in 48 to 68 s a corner. ``make prbs15`` adds a PRBS15 run of about
5.5 minutes and four ripple runs on the model at each corner where the model
bench gives parameters.

4. CPU budget of CI
===================

The table below sums the time of every run of each bench in the spec check
of the last whole ``.ci/run`` on a clean clone (this commit's benches),
read from the times of the files in each run folder. Runs share eight cores.

=========== ===== ========
Bench       Runs  CPU min
=========== ===== ========
ripple      12    31.8
converter   14    31.6
powerup     12    19.9
mismatch    10    17.1
eye         4     9.7
static      4     5.7
model       1     4.9
eye_fast    4     4.1
noise       4     2.1
core_step   1     0.5
Total       66    127.5
=========== ===== ========

The whole run took 19.3 minutes, 16.4 of them in the spec check and 2.3 in
the faults, against the 30 minutes that CI aims at. An earlier whole run of
nearly the same benches held 357 CPU minutes and took 52 minutes, 45.6 of
them in the spec check, with each run about three times as long, so the
time depends on the machine and its load, and where runs are as slow as in
that one CI exceeds 30 minutes again.
