==================
Loustak bench time
==================

1. Time of each bench
=====================

Every bench runs ngspice on one thread. The table below gives the time of one
run at tt, read from the start and end of its run folder, for runs of
``signoff sim signoff/loustak.toml BENCH`` on the schematic with up to eight
runs sharing the machine's eight cores. The eye_fast and ripple times are from
an earlier run of the same benches with up to ten runs at once. The ramp
benches run two transients, the ripple bench a small-signal run and two
transients.

The following table lists the benches of the locked rows.

=========== ===================================================== ========== ======
Bench       Analyses                                              Points     Time
=========== ===================================================== ========== ======
eye         op, 15.2 ns transient at 1 ps output step             4 corners  120 s
eye_fast    op, 12.4 ns transient                                 4 corners  291 s
static      four 50 ns transients, one of 2 us, two of 2.2 us     4 corners  87 s
powerup     5 us ramp transient, then about 3.6 us with a burst   12         171 s
mismatch    as powerup, one mismatch sample                       10         165 s
ripple      op, ac at 1.1 GHz, two 15.2 ns transients             12         349 s
stack       1.8 ns transient of the output core                   1          15 s
=========== ===================================================== ========== ======

A whole sign-off run holds 46 simulations, about 160 CPU minutes at these
times, or about 25 minutes on eight cores. The stack bench is not in the
sign-off run, since no locked row names it.
