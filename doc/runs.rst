=========================
Loustak runs outside CI
=========================

1. Crossings
============

``make crossings`` runs each block's shortest bench once at the crossings
that the specification's ranges allow, and the input buffer bench at the
ends of the input common-mode range. It also runs the whole driver's eye
bench at typical process with every rail at its high limit and 85 C
(``tt_hot_high``), at nominal rails and 85 C (``tt_hot``), and with every
rail at its low limit at 27 C (``tt_low``) and 0 C (``tt_cold_low``). The
corners are defined in ``benches/crossings.toml``: ``ff_hot_low`` is ff at
85 C with the rails at 0.95 and the passives at their slow extreme,
``ss_cold_fast_passives`` is ss at 0 C with the rails at 0.95 and the
passives at their fast extreme, and ``ss_cold`` is the locked corner. Every
block bench figure is from the schematic, and the eye runs simulate the
output core extracted.

The table below gives the main figures of one run of ``make crossings`` on
this commit's cells, and of one run of the eye with mismatch.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Bench
     - Point
     - Result
   * - input_buffer
     - ss_cold
     - fails: 54 edges lost
   * - input_buffer
     - ff_hot_low
     - fails: 66 edges lost
   * - input_buffer
     - ss_cold_fast_passives
     - fails: 66 edges lost
   * - input_buffer
     - tt, common mode 0.8 V
     - fails: 66 edges lost
   * - input_buffer
     - tt, common mode 1.0 V
     - fails: 22 edges lost
   * - converter
     - ss_cold
     - latches carry every edge and the kick margin holds (0 edges missed
       at two thirds of the kick), but the mid path loses 64 edges at the
       final buffer input, and the low and high inputs carry 21 and 38 ps of
       jitter
   * - converter
     - ff_hot_low
     - holds: no edge missed, 4.9, 13.2 and 7.9 ps of jitter at the low, mid
       and high final buffer inputs, mid lag 64.0 ps
   * - converter
     - ss_cold_fast_passives
     - as at ss_cold: the mid path loses 60 edges, 28 and 55 ps on the low
       and high inputs
   * - stack
     - ss_cold
     - fails: 1.59 V, swing 3.12 V, single bits lost
   * - stack
     - ff_hot_low
     - 1.49 V, swing 5.81 V, opening 2.96 V
   * - stack
     - ss_cold_fast_passives
     - fails: 1.53 V, swing 3.15 V
   * - eye
     - tt_hot_high
     - holds: 0 bit errors, swing 6.04 V, opening 3.05 V, 37.5 ps of jitter
   * - eye
     - tt_hot
     - 0 bit errors, swing 5.39 V, opening 0.78 V, no jitter value because
       one judged edge finds no crossing
   * - eye
     - tt_low
     - fails: 16 of 127 bits lost, swing 4.13 V, opening -6.25 V
   * - eye
     - tt_cold_low
     - fails: 16 of 127 bits lost, swing 4.25 V, opening -5.29 V
   * - eye
     - tt, ten mismatch samples
     - fails: 7 or 8 bits lost in samples 2, 3, 4 and 7; the others carry
       every bit, with openings of 1.74 to 2.14 V (one run of ``signoff sim
       benches/crossings.toml eye --corner tt --samples 10``, not part of
       ``make crossings``)

The input buffer works only near the typical and fast-cold corners with the
pads' common mode at 0.9 V (``doc/failures.rst``, notes 24 and 27). Its
crossings and the slow mid path are listed in ``signoff/pending``. The eye
carries PRBS7 at typical process with every rail at its high limit and
85 C (note 42), and loses bits with every rail at its low
limit and in four of the ten mismatch samples. The cause of those losses
has not been analysed, and both rail cases are listed in
``signoff/pending``. No block was mended after these runs.

2. Enable release sweep
=======================

``make release_sweep`` runs the release sweep bench of
``benches/crossings.toml`` once for each phase of the 10 Gb/s 1010 burst
against the enable's release, from 0 to 100 ps in 2 ps steps, at tt and
ff_cold (``RELEASE_CORNERS``). The bench ramps the three rails in 1 us,
toggles the pads slowly through the ramp, finds the release in a first run,
and in a second run starts the burst 20 ns before it, later by the phase.
Its post counts, from 1 ns before the release to the end of the run, the
edges that each of the three latches gains or loses against dp. Every figure
is from the schematic.

At tt and at ff_cold all 51 phases give no gained or lost edge on any latch.
The first dp edge follows the release by 153.0 ps at tt and by 130.25 to
130.29 ps at ff_cold at every phase, because the enable itself releases only in a low bit
that follows a high one, so the data cannot meet the release in mid-edge.
The slow corners were not swept, because the input buffer does not carry
the burst there.

3. Rate sweep
=============

``make rate_sweep`` runs the whole driver's PRBS7 eye at 10, 8, 6.25 and
5 Gb/s at the four sign-off corners, four runs at a time. Each rate has its
own pattern (16 lead-in bits, then 127 judged bits, 25 ps edges, first bit
at 200 ps) and its own deck, ``benches/rate_8g.spice`` and the like, built
as the sign-off eye bench is. The 10 Gb/s runs use ``benches/eye.spice``
itself, so their figures repeat those of the sign-off run. The post also
counts the judged edges that find no crossing, and the jitter has no value
wherever one is lost. ``python3 -m loustak.rates`` then judges each run
against the limits of the data rows (``data``, ``swing``, ``opening`` and
``jitter``), which it reads from ``signoff/loustak.limits.toml``, and writes
the tables below to ``build/rates/table.rst``. The target fails only where a
run gives no figures. Every figure is from the transistors, with the output
core extracted (capacitance only) and every other block as its schematic.

The table below gives the figures of one run of ``make rate_sweep`` on this
commit's cells. The sweep took 8 minutes on four cores (33 minutes of CPU
time), beside a run of ``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 12 22 18

   * - Rate (Gb/s)
     - Corner
     - Bit errors
     - Swing (V)
     - Opening (V)
     - Jitter (ps)
     - Data rows met
   * - 10
     - tt
     - 0
     - 5.65
     - 2.40
     - 45.8
     - no
   * - 8
     - tt
     - 0
     - 7.40
     - 6.89
     - 15.0
     - no
   * - 6.25
     - tt
     - 0
     - 7.61
     - 7.19
     - 8.2
     - yes
   * - 5
     - tt
     - 0
     - 7.51
     - 7.20
     - 7.6
     - yes
   * - 10
     - ss_hot
     - 21
     - 3.52
     - -6.86
     - no value, 42 edges lost
     - no
   * - 8
     - ss_hot
     - 21
     - 3.96
     - -5.45
     - no value, 43 edges lost
     - no
   * - 6.25
     - ss_hot
     - 0
     - 6.42
     - 5.40
     - 18.9
     - no
   * - 5
     - ss_hot
     - 0
     - 6.73
     - 6.49
     - 8.5
     - yes
   * - 10
     - ss_cold
     - 22
     - 3.52
     - -6.86
     - no value, 43 edges lost
     - no
   * - 8
     - ss_cold
     - 17
     - 4.73
     - -4.96
     - no value, 35 edges lost
     - no
   * - 6.25
     - ss_cold
     - 0
     - 6.37
     - 5.49
     - 16.5
     - no
   * - 5
     - ss_cold
     - 0
     - 6.77
     - 6.56
     - 9.5
     - yes
   * - 10
     - ff_cold
     - 0
     - 7.45
     - 6.72
     - 15.5
     - no
   * - 8
     - ff_cold
     - 0
     - 7.72
     - 7.36
     - 7.0
     - yes
   * - 6.25
     - ff_cold
     - 0
     - 7.86
     - 7.57
     - 6.4
     - yes
   * - 5
     - ff_cold
     - 0
     - 7.80
     - 7.56
     - 5.2
     - yes

The highest swept rate at which each corner meets every data row is given
below. The steps of the sweep bound it, so the true limit lies between that
rate and the next one swept.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Corner
     - Highest rate meeting the data rows (Gb/s)
   * - tt
     - 6.25
   * - ss_hot
     - 5
   * - ss_cold
     - 5
   * - ff_cold
     - 8

At every corner the first rate above the highest passing one loses no bit
and fails on jitter alone: 15.0 ps at 8 Gb/s at tt, 18.9 and 16.5 ps at
6.25 Gb/s at ss_hot and ss_cold, and 15.5 ps at 10 Gb/s at ff_cold. The
slow corners lose bits at 8 and 10 Gb/s, as in the sign-off run.
