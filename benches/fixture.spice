* ==============================================================================
* fixture.spice  Package, pads and modulator load of every bench
* ==============================================================================

* ------------------------------------------------------------------------------
* Rails and ground through the package
* ------------------------------------------------------------------------------
* Each bond wire is 0.25 nH and 0.1 ohm, with 50 ohm across the inductor for
* its losses at high frequency. The inductor is 1.7 ohm at 1.1 GHz, so the
* ripple path hardly changes.
* The rails may be offset from their proportional values by tracking_l,
* tracking_m and tracking_h (volts). Each rail's sine source is in series on the board side. Its amplitude is
* ripple_l, ripple_m or ripple_h (volts, peak), set by the ripple bench so that
* the die sees 50 mV pp.
.param ripple_l=0 ripple_m=0 ripple_h=0 ripple_f=1.1e9 ac_l=0 ac_m=0 ac_h=0
.param tracking_l=0 tracking_m=0 tracking_h=0

.subckt fixture_supply vddl vddm vddh vss
vsupl bl  0  dc {vdd+tracking_l} ac {ac_l} sin({vdd+tracking_l} {ripple_l} {ripple_f})
vsupm bm  0  dc {vddm+tracking_m} ac {ac_m} sin({vddm+tracking_m} {ripple_m} {ripple_f})
vsuph bh  0  dc {vddh+tracking_h} ac {ac_h} sin({vddh+tracking_h} {ripple_h} {ripple_f})
rdampl bl pl 50
rdampm bm pm 50
rdamph bh ph 50
rdampg 0 pg 50
lpkgl bl  pl 0.25n
rpkgl pl  vddl 0.1
lpkgm bm  pm 0.25n
rpkgm pm  vddm 0.1
lpkgh bh  ph 0.25n
rpkgh ph  vddh 0.1
lpkgg 0   pg 0.25n
rpkgg pg  vss 0.1
.ends fixture_supply

* ------------------------------------------------------------------------------
* Output pad, bond wire and modulator segment
* ------------------------------------------------------------------------------
.subckt fixture_load pad modulator vss
cpad pad vss 50f
lbond pad modulator 0.5n
cmod modulator 0 150f
.ends fixture_load

* ------------------------------------------------------------------------------
* Input pads from 50 ohm sources
* ------------------------------------------------------------------------------
.subckt fixture_input sourcep sourcen padp padn vss
rsourcep sourcep padp 50
rsourcen sourcen padn 50
cpadp padp vss 50f
cpadn padn vss 50f
.ends fixture_input

* ------------------------------------------------------------------------------
* Rails ramping together from 0 in 1 us
* ------------------------------------------------------------------------------
* tracking = 1, 2 or 3 lets the high, mid or low span lead during the ramp. The
* leading rail runs up to 50 mV ahead of its proportional value while its
* partner lags by as much, so the span leads by up to 100 mV, and both settle
* 10 mV off (the low span, whose partner is ground, 20 mV). tracking = 0 ramps
* the rails exactly in proportion.
.param tracking=0 ramp=1u

* The offsets below are 0.05 sin(pi f) + 0.01 f volts at each tenth f of the
* ramp, and 0.05 sin(pi f) + 0.02 f for the low span.
.subckt fixture_ramp vddl vddm vddh vss
vrampl bl 0 pwl(0 0 {0.1*ramp} {0.1*vdd + (tracking==2 ? -0.01645 : 0) + (tracking==3 ? 0.01745 : 0)}
+ {0.2*ramp} {0.2*vdd + (tracking==2 ? -0.03139 : 0) + (tracking==3 ? 0.03339 : 0)} {0.3*ramp} {0.3*vdd + (tracking==2 ? -0.04345 : 0) + (tracking==3 ? 0.04645 : 0)}
+ {0.4*ramp} {0.4*vdd + (tracking==2 ? -0.05155 : 0) + (tracking==3 ? 0.05555 : 0)} {0.5*ramp} {0.5*vdd + (tracking==2 ? -0.05500 : 0) + (tracking==3 ? 0.06000 : 0)}
+ {0.6*ramp} {0.6*vdd + (tracking==2 ? -0.05355 : 0) + (tracking==3 ? 0.05955 : 0)} {0.7*ramp} {0.7*vdd + (tracking==2 ? -0.04745 : 0) + (tracking==3 ? 0.05445 : 0)}
+ {0.8*ramp} {0.8*vdd + (tracking==2 ? -0.03739 : 0) + (tracking==3 ? 0.04539 : 0)} {0.9*ramp} {0.9*vdd + (tracking==2 ? -0.02445 : 0) + (tracking==3 ? 0.03345 : 0)}
+ {ramp} {vdd + (tracking==2 ? -0.01000 : 0) + (tracking==3 ? 0.02000 : 0)})
vrampm bm 0 pwl(0 0 {0.1*ramp} {0.1*vddm + (tracking==1 ? -0.01645 : 0) + (tracking==2 ? 0.01645 : 0)}
+ {0.2*ramp} {0.2*vddm + (tracking==1 ? -0.03139 : 0) + (tracking==2 ? 0.03139 : 0)} {0.3*ramp} {0.3*vddm + (tracking==1 ? -0.04345 : 0) + (tracking==2 ? 0.04345 : 0)}
+ {0.4*ramp} {0.4*vddm + (tracking==1 ? -0.05155 : 0) + (tracking==2 ? 0.05155 : 0)} {0.5*ramp} {0.5*vddm + (tracking==1 ? -0.05500 : 0) + (tracking==2 ? 0.05500 : 0)}
+ {0.6*ramp} {0.6*vddm + (tracking==1 ? -0.05355 : 0) + (tracking==2 ? 0.05355 : 0)} {0.7*ramp} {0.7*vddm + (tracking==1 ? -0.04745 : 0) + (tracking==2 ? 0.04745 : 0)}
+ {0.8*ramp} {0.8*vddm + (tracking==1 ? -0.03739 : 0) + (tracking==2 ? 0.03739 : 0)} {0.9*ramp} {0.9*vddm + (tracking==1 ? -0.02445 : 0) + (tracking==2 ? 0.02445 : 0)}
+ {ramp} {vddm + (tracking==1 ? -0.01000 : 0) + (tracking==2 ? 0.01000 : 0)})
vramph bh 0 pwl(0 0 {0.1*ramp} {0.1*vddh + (tracking==1 ? 0.01645 : 0)}
+ {0.2*ramp} {0.2*vddh + (tracking==1 ? 0.03139 : 0)} {0.3*ramp} {0.3*vddh + (tracking==1 ? 0.04345 : 0)}
+ {0.4*ramp} {0.4*vddh + (tracking==1 ? 0.05155 : 0)} {0.5*ramp} {0.5*vddh + (tracking==1 ? 0.05500 : 0)}
+ {0.6*ramp} {0.6*vddh + (tracking==1 ? 0.05355 : 0)} {0.7*ramp} {0.7*vddh + (tracking==1 ? 0.04745 : 0)}
+ {0.8*ramp} {0.8*vddh + (tracking==1 ? 0.03739 : 0)} {0.9*ramp} {0.9*vddh + (tracking==1 ? 0.02445 : 0)}
+ {ramp} {vddh + (tracking==1 ? 0.01000 : 0)})
rdampl bl pl 50
rdampm bm pm 50
rdamph bh ph 50
rdampg 0 pg 50
lpkgl bl  pl 0.25n
rpkgl pl  vddl 0.1
lpkgm bm  pm 0.25n
rpkgm pm  vddm 0.1
lpkgh bh  ph 0.25n
rpkgh ph  vddh 0.1
lpkgg 0   pg 0.25n
rpkgg pg  vss 0.1
.ends fixture_ramp
