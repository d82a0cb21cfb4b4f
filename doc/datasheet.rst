=================================================
Loustak 10 Gb/s modulator driver, IHP SG13G2
=================================================

1. Description
==============

Loustak drives a capacitive silicon-photonic modulator segment at 10 Gb/s
from a differential CML input. Each output swings from ground to VDDH, so the
segment sees up to 7.2 V peak-to-peak differential, and the target at bit
centre is 6 V. Only 1.2 V sg13_lv devices are used. Each output is a triple
stack with dynamic biasing: the pull-down stack works from 0 to 1.2 V, 1.2 to
2.4 V and 2.4 to 3.6 V in turn through its three devices, the outer gate and
inner source are switched, and the middle gate follows a mid-domain signal
that arrives after the outer ones, so that no device sees more than one
domain in a held state.

The IP contains a 100 ohm terminated input buffer with a power-on enable,
three capacitively coupled level converters (one each for the low, mid and
high domains) with their DC keepers, inverter predrivers with two more stages
on the mid path, supply filters and decoupling, and the drawn output core.

2. Block diagram
================

The signal flows from the pads to the output stacks as shown below.

::

   padp/padn -> input_buffer -> dp/dn -+-> level_converter low  -> predriver ---------------> final low buffer  -> M1 source
    100 ohm     (rppd pair, CMOS       +-> level_converter mid  -> predriver -> mid_delay --> final mid buffer  -> M2, P2 gates
    termination  stage, enable)        +-> level_converter high -> predriver ---------------> final high buffer -> P1 source

     pull-up, one side:    VDDH - [final high buffer PMOS] - P1 (gate VDDM) - Y - P2 (gate mid) - OUT
     pull-down, one side:  OUT - M2 (gate mid) - X - M1 (gate VDDL) - [final low buffer NMOS] - VSS

3. Pins
=======

The IP has eight pins, listed in the following table.

==== ========= ===========================================================
Pin  Direction Range
==== ========= ===========================================================
padp input     CML, 300 mV pp differential with padn, common mode 0.9 V
padn input     complement of padp, 100 ohm differential termination on die
outp output    0 to VDDH, into a 0.5 nH bond wire and a 150 fF segment
outn output    complement of outp
vddl supply    1.2 V within 5%
vddm supply    2.4 V within 5%, tracking vddl within 20 mV of its share
vddh supply    3.6 V within 5%, tracking vddl within 20 mV of its share
vss  ground    0 V
==== ========= ===========================================================

4. Operating conditions
=======================

The IP is characterised under the conditions below. Outside them no figure
of this datasheet applies.

==================== ====================================================
Condition            Value
==================== ====================================================
Data                 NRZ at 10 Gb/s, PRBS7, 25 ps edges, from 50 ohm
Input common mode    0.9 V (0.8 and 1.0 V fail, see section 12)
Junction temperature 0 to 85 C
Rails in operation   nominal within 5%, the three within 20 mV of their
                     shares of one another
Power-up             the three rails ramp together in 1 us, within 50 mV
                     of their shares throughout
Package              0.25 nH and 0.1 ohm per rail and ground bond
Load                 50 fF pad, 0.5 nH bond wire, 150 fF segment per side
==================== ====================================================

The power-up sequence is a requirement on the system. The enable releases
the data path only once the rails are up and only while the data is low.

5. Characteristics at 10 Gb/s
=============================

Every figure in this section comes from the sign-off run of ``.ci/run`` on a
clean clone of this commit (``signoff run signoff/loustak.toml``), with the
output core simulated from its extracted layout (capacitance only) and every
other block from its schematic. The corners are those of the locked limits:
tt (27 C, nominal rails), ss_hot (85 C) and ss_cold (0 C) with the rails 5%
low and slow passives, and ff_cold (0 C) with the rails 5% high and fast
passives. The table below gives each binding row at each corner.

=========================================== ======== ==== ============= ======= ============ =======
Row                                         Limit    tt   ss_hot        ss_cold ff_cold      Status
=========================================== ======== ==== ============= ======= ============ =======
Bit errors, 127 bits of PRBS7               0        0    21            22      0            pending
Eye-centre swing (V)                        6.0 min  5.65 3.52          3.52    7.45         pending
Vertical eye opening (V)                    4.5 min  2.39 -6.86         -6.86   6.72         pending
Total jitter (ps)                           12 max   45.8 none          none    15.5         pending
Worst device voltage, data (V)              1.5 max  1.86 1.95          2.05    1.77         pending
Worst device voltage, held states (V)       1.32 max 1.24 1.18          1.18    1.30         met
Worst device voltage, power-up (V)          1.5 max  1.97 1.78          1.75    1.88         pending
Held state after power-up (V)               1.32 max 1.22 1.16          1.16    1.28         met
Added jitter, ripple on VDDL/VDDM/VDDH (ps) 4 max    none none          none    13.5/7.8/2.0 pending
Eye loss, ripple on VDDL/VDDM/VDDH (%)      10 max   none none          none    8.9/6.3/3.3  pending
Power (mW)                                  110 max  81.5                                    met
Model opening against transistors (%)       8 max    5.3                                     met
=========================================== ======== ==== ============= ======= ============ =======

"none" means the run gave no figure: the eye is closed at the slow corners,
and with ripple the tt eye loses 3, 1 and 1 bits (VDDL, VDDM, VDDH), so no
edge can be paired with its reference. The
power-up row is the worst of three tracking cases at each corner. Ten
mismatch samples at tt give 1.71 to 1.87 V during
the ramp and data burst (pending) and 1.20 V in the held state (met). The
power row is read from the extracted run, whereas the specification states
it on the schematic. The model row compares the model of section 10 with the
same transistors at tt.

The project's own rows, also from the sign-off run, are met at every corner
where they apply, as the next table shows.

================================================== ========== ==================
Row                                                Limit      Worst
================================================== ========== ==================
Largest junction forward bias during data (V)      0.4 max    0.20 (ss_cold)
Converter edges missed with two thirds of the kick 0          0, also 10 samples
Mid path lag at the final buffers (ps)             30 min     53.1 (ff_cold)
Slower output core edge, 20 to 80% (ps)            80 max, tt 73.9
Random jitter estimated from .noise (fs rms)       400 max    46.6 (ss_hot)
================================================== ========== ==================

6. Stretch rows
===============

The stretch rows gate nothing. The figures below are from the same sign-off
run.

============================= ======= ===== ====== ======= =======
Row                           Limit   tt    ss_hot ss_cold ff_cold
============================= ======= ===== ====== ======= =======
Swing at 12.5 Gb/s (V)        6.0 min 4.03  2.21   3.04    5.97
Opening at 12.5 Gb/s (V)      4.5 min -7.28 -6.86  -6.87   1.53
Swing at the slow corners (V) 6.5 min       3.52   3.52
============================= ======= ===== ====== ======= =======

At 12.5 Gb/s no corner reaches the swing or opens to 4.5 V. An
80 ps bit is shorter than the output core's 20 to 80% edge at tt plus its
settling, and the slow corners already lose bits at 10 Gb/s in the input
buffer. Both rows need the same two things that the binding swing and
opening rows need: an input buffer that carries lone bits at the slow
corners, and a stack that engages faster without raising its device
voltages. The slow-corner swing of 6.5 V needs output edges at ss close to
those of ff_cold, where the swing is 7.45 V, and an input buffer that keeps
every bit at ss. Neither was attempted beyond the binding rows' attempts.

7. Power, latency and area
==========================

The power at tt is the sum over the rails of volts times mean current
magnitude, as the specification defines it, with PRBS7 data. The eye bench
reads it over a second whole PRBS7 period after the judged one (bits 143 to
269), once the rail currents have settled. It splits by rail as the table
below shows.

===== ======== ========================================
Rail  Power    Note
===== ======== ========================================
VDDL  7.99 mW
VDDM  5.70 mW  the rail delivers 2.38 mA on average
VDDH  67.79 mW mostly the modulator load and the stacks
Total 81.5 mW  against 110 mW
===== ======== ========================================

The latency from the pads' crossing to the modulator's crossing is 398.8 ps
at tt (eye bench). The drawn output core measures 146.60 by 286.78 um
(42,042 um2) and passes DRC and LVS in ``signoff run
signoff/output_core.toml``. The rest of the IP is not drawn. Its area is
estimated below from the device areas of the schematics, with 20% added to
the gate area of each long-channel MOS capacitor for its diffusion and taps,
and the MIM capacitors placed over the MOS decoupling.

=============================================== =================
Part                                            Estimated area
=============================================== =================
Output core, drawn                              42,000 um2
Supply filters, three 4800 um by 10 um MOS caps 173,000 um2
Rail decoupling, MOS under the 140 um MIM       43,000 um2
Input buffer rail filters                       48,000 um2
Converters, keepers, predrivers, input stages   9,000 um2
Total                                           about 315,000 um2
=============================================== =================

The total corresponds to a square of about 560 um, larger than the 300 by
300 um budgeted for it, because each supply filter's 600 pF was sized
so that the densest PRBS7 run moves its span by only about 10 mV.

8. Highest data rate by corner
==============================

``make rate_sweep`` runs the transistors' PRBS7 eye (127 bits, output core
extracted) at lower rates at each corner, outside CI. The data rows are met
where no bit is lost, the swing is at least 6.0 V, the opening at least 4.5 V
and the jitter at most 12 ps. The table below gives swing, opening and jitter
in V, V and ps from one run of the target, with "met" where all the data rows
hold.

=========== ====================== ====================== ====================== ======================
Rate (Gb/s) tt                     ss_hot                 ss_cold                ff_cold
=========== ====================== ====================== ====================== ======================
10          5.65 / 2.40 / 45.8     21 bit errors          22 bit errors          7.45 / 6.72 / 15.5
8           7.40 / 6.89 / 15.0     21 bit errors          17 bit errors          7.72 / 7.36 / 7.0, met
6.25        7.61 / 7.19 / 8.2, met 6.42 / 5.40 / 18.9     6.37 / 5.49 / 16.5     7.86 / 7.57 / 6.4, met
5           7.51 / 7.20 / 7.6, met 6.73 / 6.49 / 8.5, met 6.77 / 6.56 / 9.5, met 7.80 / 7.56 / 5.2, met
=========== ====================== ====================== ====================== ======================

The highest swept rate that meets the data rows is therefore 6.25 Gb/s at tt,
5 Gb/s at ss_hot and ss_cold, and 8 Gb/s at ff_cold. At each corner the next
rate up loses no bit and fails on jitter alone, so the limit lies between the
two swept rates. The whole sweep is recorded in ``doc/runs.rst``.

9. Random jitter estimate
=========================

ngspice's devices make no noise in a transient run, so random jitter is
estimated from ``.noise`` in the ``noise`` bench of the sign-off run: the
output noise of a stage at its crossing, integrated from 6 MHz to 100 GHz,
over the slope of that stage's output at the crossing in an edge transient.
The estimate is the pad pair's share alone, because it is the only stage
that is linear at its crossing and whose noise lies above its own edge rate.
The stages behind it are printed as upper bounds, since held at their
switching thresholds they rest at full gain for far longer than an edge
lasts. The rppd resistors of the pair and the terminations contribute, as the
table shows. Every figure is an estimate from ``.noise``, not a measured
jitter.

=================================== ==== ====== ======= =======
Figure (fs rms)                     tt   ss_hot ss_cold ff_cold
=================================== ==== ====== ======= =======
Estimate, pad pair                  41.2 46.6   41.6    35.2
of which the pair's transistors     32.1 36.5   32.4    27.3
of which the rppd loads             18.2 21.1   18.7    15.2
of which terminations and source    16.7 17.9   16.5    15.0
Share of rppd noise in the pair (%) 19.6 20.6   20.2    18.6
Upper bound of the stages behind it 83.4 125.5  106.0   66.3
=================================== ==== ====== ======= =======

Against the 12 ps budget for total jitter, even the upper bound is below
0.2 ps rms, so the random part is small beside the data-dependent jitter of
section 5. The output core is left out, because its split-gate final buffers
and stacks have no static state that stands for their crossing.

10. System model
================

``model/loustak.va`` models the IP from the pads to the output pins for
OpenVAF (``make model`` builds ``build/loustak.osdi``). The input passes a 100
ohm termination and a tanh limiter, one linear pole (``tau_front``) that
carries the chain's timing spread, and 24 limited poles (``tau_delay``) that
carry its latency. The limited poles' time constant moves with each rail's
deviation from its nominal by a coefficient. The output core is a drive ramp
(``t_ramp``) that sets the saturation current of each stack (``imax``), with
the stack's held-state resistance (``rout``) in triode, each stack drawing its
current from VDDH or ground. The swing therefore follows VDDH.

The ``model`` bench of the sign-off run takes the parameters from block runs
at its corner, through signoff's netlists with the extracted output core:

* the output core alone, driven from rail-to-rail sources through 75 ohm,
  with one step each way, a lone bit and a held-state current step, which
  gives the 20 to 80% edge and ``rout``;
* the whole driver on a ladder pattern (runs of one to five bits, not a
  PRBS7 segment) at nominal rails and with each rail 25 mV high, which gives
  the latency, the timing spread at the core's inputs, the lone bit's height
  and the latency's sensitivity to each rail.

The fit runs the model on the same stimuli until it reproduces each figure.
It then runs the PRBS7 eye on the model and on the transistors and prints
the error of the opening. The table below gives the fitted parameters and
the comparison at tt.

==================================== ======================= ===================
Figure                               tt                      Source
==================================== ======================= ===================
Core edge, 20 to 80% rise / fall     73.9 / 63.8 ps          core run
Core held-state resistance           26.8 ohm                core run
Latency, pads to modulator           395.6 ps                ladder run
Timing spread at the core's inputs   22.0 ps                 ladder run
Lone bit after five zeros            0.68 of the swing       ladder run
Latency per mV of VDDL / VDDM / VDDH -0.37 / 0.08 / -0.08 ps ladder runs
tau_front / tau_delay                71.0 / 16.0 ps          fit
t_ramp / imax                        23.6 ps / 7.46 mA       fit
Opening, model / transistors         2.52 / 2.39 V           PRBS7 eyes
Swing, model / transistors           5.98 / 5.65 V           PRBS7 eyes
Jitter, model / transistors          63 / 46 ps              PRBS7 eyes
Error of the opening                 5.3%                    against 8%, met
==================================== ======================= ===================

The model is 5.3% optimistic on the opening, with more jitter and more swing
than the transistors. Four recorded attempts at the model are notes 32 to 35
of ``doc/failures.rst``, and the row is met since the input buffer of note 42
raised the transistors' opening at tt. Note that the output core run alone leaves lone bits
lower (0.51 of the swing) than the real predrivers do (0.68), so the lone
bit's height is taken from the ladder run.

``make prbs15`` runs the model bench at each corner and then a whole PRBS15
period (32,767 bits after a 16-bit lead-in) and the ripple case on the model
with that corner's parameters. The model bench needs every edge of the ladder
run at the modulator, and at ss_hot and ss_cold the transistors lose 4 of its
bits, so those corners have no model. The table below gives the PRBS15 eye
and the ripple on the model, from one run of ``make prbs15``.

=============================================== ================== ================
Figure                                          tt                 ff_cold
=============================================== ================== ================
PRBS7 opening, model / transistors (V)          2.52 / 2.39        5.57 / 6.72
Error of the PRBS7 opening                      5.3%               17.1%
PRBS15 bit errors                               0                  0
PRBS15 swing (V)                                6.00               7.15
PRBS15 opening (V)                              2.47               5.52
PRBS15 jitter (ps)                              63.0               19.2
Ripple on VDDL / VDDM / VDDH, added jitter (ps) 23.2 / 5.9 / 6.5   13.5 / 6.7 / 5.9
Ripple on VDDL / VDDM / VDDH, eye loss (%)      52.8 / 8.7 / 9.8   25.0 / 7.8 / 7.1
=============================================== ================== ================

The model is optimistic at tt and pessimistic at ff_cold, so its error is not
a fixed bias that a correction could remove. The model's ripple figures come
from the latency's DC sensitivity to each rail, whereas the converters and
predrivers sit behind RC supply filters that attenuate 1.1 GHz far more than
DC. The model therefore overstates the ripple's effect and cannot stand in
for the ripple rows.

11. Curves
==========

Every picture below is drawn by a make target from the waveforms of a run:
``make figures`` from the sign-off run's folder, ``make prbs15`` from the
model runs, and ``make layout_figure`` from the GDS.

.. figure:: figures/eye_tt.png

   PRBS7 eye at 10 Gb/s, tt, transistors with the extracted output core.

.. figure:: figures/eye_worst.png

   PRBS7 eye at the corner with the smallest opening (ss_cold), where the
   input buffer loses lone bits.

.. figure:: figures/stress_edge.png

   Terminal voltages of the worst stacked device through the output edge where
   it peaks, tt eye run, with the 1.5 V limit.

.. figure:: figures/powerup.png

   Rails and the largest device voltage through power-up and a data burst,
   tt, worst tracking case.

.. figure:: figures/ripple.png

   Added jitter and eye loss with 50 mV pp of 1.1 GHz ripple at the die on
   each rail in turn, by corner.

.. figure:: figures/model_prbs15_tt.png

   PRBS15 eye at 10 Gb/s on the model, tt parameters.

.. figure:: figures/output_core_layout.png

   Layout of the output core, both sides.

12. Not run, and rows still open
================================

The following were not run: a layout of the whole IP (only the output core
is drawn), an extraction with wire resistance in sign-off (capacitance only;
an RC run of the core lost 8 bits at tt, note 29), periodic noise analysis,
which ngspice lacks (section 9 is an estimate), the ripple rows on the model
(section 10), and PRBS15 on the transistors. The crossings outside the locked
corners and the enable release sweep are recorded in ``doc/runs.rst``.

Every row still open stands in ``signoff/pending`` with its best figure and
reason, and is printed by CI. In short:

* The slow corners lose 21 and 22 of 127 bits in the input buffer, after three
  recorded attempts (notes 22 to 24), so swing, opening and jitter fail
  there.
* At tt the swing is 5.65 V and the opening 2.39 V, with 46 ps of jitter,
  most of it from the input buffer's intersymbol interference.
* The worst device voltage during data and power-up is 1.66 to 2.05 V at the
  onset of an output edge, after three recorded attempts at the stack (notes
  16 to 18 and 20).
* With ripple the tt eye loses bits, so the ripple rows have no value there.
* The core alone (``signoff/output_core.toml``) swings 5.36 V at tt against
  6.0 V, in a bench whose ideal drive is pessimistic on lone bits (note 34).
* The input common mode works at 0.9 V only. Four crossings outside the
  locked corners fail, two of them the typical eye with every rail at its
  low limit, and the typical eye loses bits in four of ten mismatch samples
  (``doc/runs.rst``).
