Device and inverter tables
==========================

1. Source
---------

The sizing tables are built by ``python3 -m loustak.tables OUTDIR``, which
runs ngspice on the kit's sg13_lv models at the four locked corners. Every
figure below is from that command, at schematic level, with the junction
areas that the kit's MOS subcircuits compute and no wiring. The corners are
listed in the following table.

======== ======= ======== =========
Corner   Process Temp (C) VDD (V)
======== ======= ======== =========
tt       tt      27       1.20
ss_hot   ss      85       1.14
ss_cold  ss      0        1.14
ff_cold  ff      0        1.26
======== ======= ======== =========

The command writes its decks, logs and ngspice start-up file under
``OUTDIR/runs/CORNER`` and stops with a non-zero exit, naming the run, when
ngspice or a measure fails. It takes under a minute on two cores.

2. gm/ID tables
---------------

One file is written for each corner, device and length
(``gmid_CORNER_nmos_l130n.csv`` and so on), for W = 10 um in one finger at
L = 0.13 um and 0.5 um. Vgs is swept from 0 to the corner's VDD in 25 mV steps
with Vds = VDD/2. The columns are given in the following table.

======== ====== =================================================
Column   Unit   Meaning
======== ====== =================================================
vgs      V      gate-source voltage (negative for sg13_lv_pmos)
id       A      drain current magnitude
gm       S      the model's own operating-point gm
gds      S      the model's own operating-point gds
gm_id    1/V    gm over id
id_w     A/um   id over W
======== ====== =================================================

gm and gds are read from the PSP device (``@n...[gm]``), not taken as a
numeric derivative of id.

3. Inverter delay
-----------------

The inverter has wn = 1 um and wp = 1.5, 2 or 3 um, all at L = 0.13 um. It is
driven by a same-sized inverter that carries the same fan-out, which in turn is
driven by a third one from a 20 ps ramp, so that its input edge is a real one.
It drives 1, 2, 4 or 8 copies of itself whose outputs are left open.
``inverter_delay.csv`` holds tphl, tplh (50 % to 50 %) and the 20 to 80 % rise
and fall times at the corner's VDD and 50 mV either side.

The FO4 delay (mean of tphl and tplh) and its supply sensitivity (central
difference over VDD +/- 50 mV) at each corner are given in the following
table. A negative sensitivity means that the delay falls as VDD rises.

======== ======= =========== ===========
Corner   wp (um) FO4 (ps)    ps per mV
======== ======= =========== ===========
tt       1.5     51.6        -0.077
tt       2       52.6        -0.079
tt       3       57.3        -0.085
ss_hot   1.5     70.7        -0.124
ss_hot   2       72.2        -0.126
ss_hot   3       78.9        -0.136
ss_cold  1.5     67.7        -0.138
ss_cold  2       68.9        -0.139
ss_cold  3       74.9        -0.150
ff_cold  1.5     38.9        -0.049
ff_cold  2       39.8        -0.050
ff_cold  3       43.7        -0.054
======== ======= =========== ===========

At tt a 2 um PMOS balances the FO4 edge (tphl 53.3 ps, tplh 51.8 ps). The
sensitivity is 1.25 % (ff_cold) to 2.0 % (ss_cold) of the delay per 10 mV.

4. Limits
---------

The tables hold nominal devices only: no mismatch sample, no layout
parasitics, and no corner outside the four above was run. Delays are taken
with a transient step of at most 2 ps, which moves them by under 0.1 ps
against a 0.5 ps step at tt.
