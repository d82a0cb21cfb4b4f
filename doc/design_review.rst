=====================
Loustak plan review
=====================

1. Findings
===========

The plan was reviewed before any circuit was drawn, by reviewers who had the
specification and the plan only. Each finding below was shown by a worked case
at a corner. The table gives the failing case, its severity, the fix that the
design carries (or why there is none) and the bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - On a falling edge M2 turns on only once X is a threshold below its
       gate, with OUT still at VDDH, so its Vds reaches the span plus a
       threshold (about 1.65 V). X and Y are left a threshold off their rails
       after each edge.
     - serious
     - Break-before-make: the releasing inner source moves first and pre-pulls
       OUT by reverse conduction. Ties hold X at VDDM and Y at VDDL. The mid
       signal is timed against OUT. The stack bench still reads 1.98 V at tt
       and 2.05 V at ff_cold (schematic, ``signoff sim`` of bench stack), because P1 and M1 have the same floor at their
       own turn-on (``doc/failures.rst``, note 6), so ``stress_data`` stays
       pending.
     - ``stack`` bench at tt and ff_cold, ``stress_data``, ``stress_static``
   * - 2
     - A CML swing through a coupling divider is below the flip level of a
       cross-coupled latch at ss_cold.
     - serious
     - A CML-to-CMOS stage drives every coupling capacitor rail to rail.
     - ``data``, ``data_typical``, kick margin of the ``converter`` bench
   * - 3
     - A redundant kick into a latch node that already holds the state drives
       it about 0.6 V past its rail, 2.5 V across the latch devices.
     - serious
     - The capacitors kick the gates of the set and reset devices, never the
       latch nodes.
     - ``stress_powerup``, ``stress_data``, ``converter`` bench
   * - 4
     - A latch that misses an edge (during the ramp, or at a range end) leaves
       two domains across M2 or P2 for as long as the data holds.
     - serious
     - The input stage is held static until the converters are awake. A
       resistive DC keeper drives each latch's set and reset gates from the
       domain below (the mid latch from dp and dn, the high latch from the mid
       latch), so a disagreeing latch is healed within nanoseconds whenever
       the input holds.
     - ``stress_powerup``, ``stress_powerup_static``, ``stress_static``
       (2 us hold from a disagreeing mid latch)
   * - 5
     - Pad overshoot and a residual on X push M2's transient Vds to about
       1.75 V at ff_cold.
     - serious
     - Ties remove the residual. The output resistance is chosen to damp the
       bond-wire tank.
     - ``stress_data`` at ff_cold, ``pad_overshoot_v`` of the eye bench
   * - 6
     - Rails each within 5% and 50 mV of proportional put 1.343 V across the
       high domain, above the 1.32 V static limit.
     - serious
     - The datasheet requires steady tracking within 20 mV. The static bench
       runs at the worst 20 mV error and fails on an operating point that fell
       back to a transient start.
     - ``stress_static``, ``stress_powerup_static``
   * - 7
     - Each domain path has about 250 ps of rail-sensitive delay, so 50 mV of
       ripple adds 7 to 10 ps of jitter.
     - serious
     - The converters run from RC-filtered domains (4 ohm and 152 pF, 260 MHz).
       The predrivers were moved back to the package rails, because bursts
       sagged the filtered spans and lost bits (``doc/failures.rst``, note 5).
       The ripple rows are pending.
     - ``ripple_jitter`` for each rail at every corner
   * - 8
     - Ripple on the input buffer's tail moves the CML swing and the latch
       trip point by about 4 ps.
     - serious
     - The converters are driven rail to rail by the CMOS stage, whose own
       delay change is budgeted at 0.5 ps for 50 mV.
     - ``ripple_jitter`` with ``ripple_rail`` = 1
   * - 9
     - 47 pF of decoupling with the package resonates at 1.04 GHz, and each
       PRBS7 transition gives 75 to 200 mV of self-noise.
     - serious
     - Thin-oxide MOS decoupling of 150 pF in each domain, a third of it behind
       a damping resistor, and 29 pF of MIM from VDDH to ground. The input
       buffer carries 45 pF of its own, damped.
     - ``jitter``, ``stress_data``, ``ripple_jitter``, ``noise_*_mv`` of the
       eye bench
   * - 10
     - The CML swing spreads from 1.05 V to 1.7 V over corners, and the tail
       is near triode at 0.8 V common mode.
     - serious
     - The CMOS stage only needs the CML swing to exceed its sensitivity.
       Common mode 0.8 and 1.0 V is a crossing run outside CI, not run yet
       (pending). The eye fails at ss_hot and ss_cold, where the buffer drops
       single bits (``doc/failures.rst``, note 9).
     - ``data`` at ss_cold, the recorded common-mode crossings
   * - 11
     - A ramp bench at the eye's 1 ps step takes hours, and CI exceeds its
       budget with the extracted core.
     - serious
     - Ramp benches toggle the input through the ramp only and use a 0.5 ns
       maximum step outside the data burst. The ripple rows run one rail a
       point. The core is not drawn yet.
     - CI run time, ``doc/cpu.rst``
   * - 12
     - A fixed open-circuit source puts 314 mV or 284 mV at the pads at the
       resistor corners.
     - minor
     - Each data bench measures the termination at its operating point and
       sets the source so that the pads see 300 mV pp.
     - ``pad_mvpp`` printed by every data bench

2. Later cases
==============

Later readings of the plan and the benches raised the cases below. The
table gives what was found when each was checked against the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - No.
     - Case
     - Outcome
     - Covered by
   * - 1
     - A keeper driven by a 100 ns filtered copy of the low latch flips the
       mid and high latches back after a long hold and one edge.
     - Already handled. The keeper has no filter memory. It is a resistive
       path from the domain below, so its drive changes with the input at
       once. The static bench holds the input for 2 us, sends one edge and
       holds 200 ns more, in both directions, and reads the held state.
     - ``stress_static`` (cases 6 and 7), ``converter`` bench
   * - 2
     - Source-tied wells of P1 and M1 forward-bias their drain junctions on
       every edge.
     - Fixed. P1's n-well is tied to VDDH and M1's p-well to ground. Every
       data bench prints the largest junction forward bias, and the project's
       row ``forward_data`` holds it under 0.4 V during data.
     - ``forward_data``, ``forward_v`` of the other benches
   * - 3
     - The binding rows are judged on the schematic core.
     - Not built yet. The core is not drawn. The layout, and its extracted
       netlist in every whole-circuit bench, stand in the pending list.
     - ``signoff/pending`` (layout)
   * - 4
     - Subtracting two peak-to-peak jitter figures of one pattern can hide the
       ripple's effect.
     - Fixed. Added jitter compares each edge with the same edge of the
       reference run, and eye loss applies the worst per-bit voltage change to
       the reference opening.
     - ``ripple_jitter``, ``ripple_eye_loss``, ``tests/test_ripple.py``
   * - 5
     - An enable released in mid-bit makes a runt that flips the mid latch
       alone.
     - Fixed by the release latches of finding 19. The release sweep steps
       the data across the release in 2 ps steps at tt and ff_cold, and no
       latch gains or loses an edge (``doc/runs.rst``, section 2).
     - ``stress_powerup``, ``make release_sweep``
   * - 6
     - Power is read in the first PRBS7 period after the operating point,
       while the rail currents still rise.
     - Fixed. The eye bench reads power over a second whole period, 110.16 mW
       on the earlier cells (``doc/failures.rst``, note 38) and 81.5 mW now.
     - ``power``
   * - 7
     - At typical process, rails 5% high and 85 C, the input buffer cuts
       isolated high pulses and the eye loses bits.
     - Fixed: the conversion loads' gates take 0.2 V from the pad pair's
       tail (note 42).
     - ``make crossings``, ``tt_hot_high``

3. Findings on the revised plan
===============================

The plan was revised after the first cut and read again, with the
specification and the revised plan only, and once more after studies of
plain inverter chains. The table below gives each failing case, its
severity, the fix that the design now carries (or why there is none), and
the bench that covers it. Figures are from the schematic unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At turn-on M1 conducts once its source is about VDDL - Vt, so X must
       already be near 2.2 V while M2 carries the edge current. The window
       left for the mid node is 0.1 to 0.2 V wide.
     - serious
     - Three mechanisms were tried in the core (``doc/failures.rst``, notes
       16 to 18). Pre-pulling X and Y from an early copy of the mid signal
       reached 1.49 V at tt and ff_cold and 1.56 V at ss_cold, but with 5.42 V
       of swing at tt. The core keeps the same mechanism at a stronger
       engage, for the eye (note 20). The stress rows stay pending.
     - ``stack`` bench, ``stress_data``, ``stress_powerup``,
       ``stress_mismatch``
   * - 14
     - The first cut's 19 stages accumulate the converter's duty-cycle
       error, and single bits die in the predrivers.
     - serious
     - Converters with centred gates (rise minus fall under 3 ps at the
       latch at tt, note 10), two-inverter predrivers (four on the mid path)
       and a six-stage CMOS taper in the input buffer.
     - ``converter`` bench (per-stage delay, rise minus fall, jitter and
       swing), ``data``, ``jitter``
   * - 15
     - Holding mid at OUT - 1 V gives M2 about 1.9 V at any OUT.
     - serious
     - The mid path lags by two inverters, and the core prints where OUT
       stands when mid crosses its middle. A project row holds the lag.
     - ``mid_lag`` row and its planted fault, ``mid_out_min_v`` and
       ``mid_out_max_v`` of the ``converter``, ``stack`` and ``eye`` benches
   * - 16
     - A fan-out of 3 to 4 cannot carry an isolated bit at ss_hot.
     - serious
     - Fan-outs of 1.3 to 2.2 from latch to final buffer. The slow corners
       still lose bits (finding 21).
     - ``data``, ``opening``, ``jitter`` at ss_hot
   * - 17
     - The ripple budget did not close on VDDL.
     - serious
     - Converters and predrivers behind 2.5 ohm, 600 pF filters (about 20 dB
       at 1.1 GHz), the input buffer behind its own filters. The buffer
       still moves by 0.21 ps per mV at tt, mostly through ground bounce, so
       the ripple rows stay pending.
     - ``ripple_jitter``, ``ripple_eye_loss``, ``input_buffer`` bench
   * - 18
     - Filters trade ripple for self-noise.
     - serious
     - The filters were doubled after 5 ohm and 300 pF let the filtered spans
       move by 18 to 26 mV (note 13).
     - ``noise_*_mv`` of the eye bench, ``jitter``
   * - 19
     - An enable released near a data edge leaves the latches disagreeing.
     - serious
     - The enable passes through two latches that can set only while the
       data is high and then low, so the first change after the release is a
       whole edge. The release sweep steps the data across the release in
       2 ps steps outside CI.
     - ``input_enable`` bench, ``make release_sweep`` (``doc/runs.rst``)
   * - 20
     - A 40 ps edge at ss_cold needs 64 ohm or less there.
     - minor
     - Not met: the core's 20 to 80% edges are 55 to 60 ps at tt and 72 to
       75 ps at ss_cold in the stack bench, which the stronger engage of the
       kept core trades against stress.
     - ``modulator_rise_ps`` and ``modulator_fall_ps`` of the stack and eye
       benches
   * - 21
     - No plain taper carries PRBS7 into the final buffer at ss_hot.
     - serious
     - Regeneration early in the path, as the plan asks. The slow corners
       still lose bits in the input buffer's conversion and NAND stages after
       three recorded attempts, so ``data``, ``swing`` and ``opening`` stay
       pending there.
     - ``data`` at ss_hot and ss_cold, ``input_buffer`` bench
   * - 22
     - One 100 ohm drive stage is sized for one converter, not three.
     - serious
     - A 57/125 um drive stage gives a 23 ps edge into the three
       converters at tt (about 50 ohm). 35 ohm at ss_hot was not reached,
       because ss_hot already fails in the conversion stage.
     - ``input_buffer`` bench (``edge_ps``)
   * - 23
     - A follow ratio of 0.5 leaves the high set NMOS at threshold at
       ss_hot.
     - serious
     - The high NMOS gates follow the mid latch at 0.38 and are 80 um wide.
       The kick margin holds at every corner.
     - ``converter_margin``, ``converter_margin_mismatch``
   * - 24
     - The mid and high PMOS set and reset devices are never off.
     - serious
     - The mid gates follow dp at 0.55 with VDDH as their top. The high PMOS
       gates follow their own latch at 0.35 and the mid latch at 0.22, so they
       are off at rest and weak while the two latches disagree, and the NMOS
       heal the high latch (note 12).
     - ``converter`` bench, ``stress_static`` case 8
   * - 25
     - The high converter is kicked from dp and followed from the mid latch.
     - serious
     - The kick steps equal the follow steps: 0.36 and 0.38 for the NMOS
       gates, 0.6 and 0.57 for the PMOS gates, measured at every corner.
     - ``high_kick`` and ``high_kick_p`` of the ``converter`` bench
