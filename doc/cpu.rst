==================
Loustak bench time
==================

1. Time of each bench
=====================

Every bench runs ngspice on one thread. The table below gives the time of one
run at tt, read from the start and end of its run folder. The runs were made
with ``signoff sim signoff/loustak.toml BENCH --corner tt`` on the schematic,
eight cores shared by up to ten runs at once, so a run alone is faster (the
eye bench took 105 s alone). The ramp benches run two transients, the ripple
bench a small-signal run and two transients.

The following table lists the benches of the locked rows.

=========== ===================================================== ========== ======
Bench       Analyses                                              Points     Time
=========== ===================================================== ========== ======
eye         op, 15.2 ns transient at 1 ps output step             4 corners  105 s
eye_fast    op, 12.4 ns transient                                 4 corners  291 s
static      seven transients, two of 2 us and two of 2.2 us       4 corners  60 s
powerup     5 us ramp transient, then about 3.6 us with a burst   12         230 s
mismatch    as powerup, one mismatch sample                       10         250 s
ripple      op, ac at 1.1 GHz, two 15.2 ns transients             12         350 s
stack       1.8 ns transient of the output core                   1          15 s
=========== ===================================================== ========== ======

A whole sign-off run holds 46 simulations, about 180 CPU minutes at these
times, or about 25 minutes on eight cores.
