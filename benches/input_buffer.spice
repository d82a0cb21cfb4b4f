* Input buffer: pads to CMOS outputs with a 24-bit pattern
* ==============================================================================
* input_buffer.spice  Data through the input buffer at 10 Gb/s
* ==============================================================================
.include fixture.spice

.param period=100p edge=25p t0=300p
.param swing=0.3 common=0.9
.param load=110f
.csparam half={vdd/2}
.csparam low={0.2*vdd}
.csparam high={0.8*vdd}
.csparam step=0.05

* ------------------------------------------------------------------------------
* Rails, pads and loads
* ------------------------------------------------------------------------------
xsupply vddl vddm vddh vss fixture_supply
xinput sourcep sourcen padp padn vss fixture_input
xdut padp padn dp dn vddl vss input_buffer

* Three 30 fF coupling capacitors and 20 fF of wire on each output
cloadp dp vss {load}
cloadn dn vss {load}

* ------------------------------------------------------------------------------
* Pattern
* ------------------------------------------------------------------------------
* bits 1 0 1 1 0 0 1 1 1 0 0 0 0 1 0 1 0 1 1 1 1 0 1 0 from t0, zeros around.
* The sources swing 0.3 V each, so the pads see 300 mV pp differential.
vdata data 0 pwl(0 0 {t0} 0 {t0+edge} 1
+ {t0+1*period} 1 {t0+1*period+edge} 0 {t0+2*period} 0 {t0+2*period+edge} 1
+ {t0+4*period} 1 {t0+4*period+edge} 0 {t0+6*period} 0 {t0+6*period+edge} 1
+ {t0+9*period} 1 {t0+9*period+edge} 0 {t0+13*period} 0 {t0+13*period+edge} 1
+ {t0+14*period} 1 {t0+14*period+edge} 0 {t0+15*period} 0 {t0+15*period+edge} 1
+ {t0+16*period} 1 {t0+16*period+edge} 0 {t0+17*period} 0 {t0+17*period+edge} 1
+ {t0+21*period} 1 {t0+21*period+edge} 0 {t0+22*period} 0 {t0+22*period+edge} 1
+ {t0+23*period} 1 {t0+23*period+edge} 0)
bsourcep sourcep 0 v = common + swing*(v(data) - 0.5)
bsourcen sourcen 0 v = common - swing*(v(data) - 0.5)
bdifference paddiff 0 v = v(padp) - v(padn)

.control
save dp dn paddiff v.xsupply.vsupl#branch
let bit = 100e-12
let start = 300e-12
let failures = 0
let stepfailures = 0

* ------------------------------------------------------------------------------
* Rail 25 mV low and 25 mV high
* ------------------------------------------------------------------------------
* The n-th crossing of the pads is matched with the n-th crossing of dp, since
* the delay is more than two bits. The first edge of each kind is left out.
* A failed measure leaves edge at -1 and is counted, and a count above zero
* withholds the figures that rest on it.
alterparam tracking_l = -0.025
reset
tran 0.5p 3.3n 0 1p
let level = half - step/4
let lowdelay = 0
foreach n 2 3 4 5 6 7
  let edge = -1
  meas tran edge trig v(paddiff) val=0 rise=$n targ v(dp) val=$&level rise=$n
  let stepfailures = stepfailures + (edge le 0)
  let lowdelay = lowdelay + edge/12
  let edge = -1
  meas tran edge trig v(paddiff) val=0 fall=$n targ v(dp) val=$&level fall=$n
  let stepfailures = stepfailures + (edge le 0)
  let lowdelay = lowdelay + edge/12
end

alterparam tracking_l = 0.025
reset
tran 0.5p 3.3n 0 1p
let level = half + step/4
let highdelay = 0
foreach n 2 3 4 5 6 7
  let edge = -1
  meas tran edge trig v(paddiff) val=0 rise=$n targ v(dp) val=$&level rise=$n
  let stepfailures = stepfailures + (edge le 0)
  let highdelay = highdelay + edge/12
  let edge = -1
  meas tran edge trig v(paddiff) val=0 fall=$n targ v(dp) val=$&level fall=$n
  let stepfailures = stepfailures + (edge le 0)
  let highdelay = highdelay + edge/12
end

* ------------------------------------------------------------------------------
* Nominal rail
* ------------------------------------------------------------------------------
alterparam tracking_l = 0
reset
tran 0.5p 3.3n 0 1p

let risedelay = 0
let falldelay = 0
let earliest = 1
let latest = 0
let worstrise = 0
let worstfall = 0
foreach n 2 3 4 5 6 7
  let edge = -1
  meas tran edge trig v(paddiff) val=0 rise=$n targ v(dp) val=$&half rise=$n
  let failures = failures + (edge le 0)
  let risedelay = risedelay + edge/6
  let earliest = earliest + (edge - earliest)*(edge lt earliest)
  let latest = latest + (edge - latest)*(edge gt latest)
  let edge = -1
  meas tran edge trig v(paddiff) val=0 fall=$n targ v(dp) val=$&half fall=$n
  let failures = failures + (edge le 0)
  let falldelay = falldelay + edge/6
  let earliest = earliest + (edge - earliest)*(edge lt earliest)
  let latest = latest + (edge - latest)*(edge gt latest)

  let edge = -1
  meas tran edge trig v(dp) val=$&low rise=$n targ v(dp) val=$&high rise=$n
  let failures = failures + (edge le 0)
  let worstrise = worstrise + (edge - worstrise)*(edge gt worstrise)
  let edge = -1
  meas tran edge trig v(dn) val=$&low rise=$n targ v(dn) val=$&high rise=$n
  let failures = failures + (edge le 0)
  let worstrise = worstrise + (edge - worstrise)*(edge gt worstrise)
  let edge = -1
  meas tran edge trig v(dp) val=$&high fall=$n targ v(dp) val=$&low fall=$n
  let failures = failures + (edge le 0)
  let worstfall = worstfall + (edge - worstfall)*(edge gt worstfall)
  let edge = -1
  meas tran edge trig v(dn) val=$&high fall=$n targ v(dn) val=$&low fall=$n
  let failures = failures + (edge le 0)
  let worstfall = worstfall + (edge - worstfall)*(edge gt worstfall)
end

* Levels in the middle of the four-bit runs, shifted by the delay
let delay = (risedelay + falldelay)/2
let from = start + 18.5*bit + delay
let upto = start + 20.5*bit + delay
meas tran onelevel avg v(dp) from=$&from to=$&upto
let from = start + 10.5*bit + delay
let upto = start + 12.5*bit + delay
meas tran zerolevel avg v(dp) from=$&from to=$&upto
let from = start + bit
let upto = start + 23*bit
meas tran railcurrent avg v.xsupply.vsupl#branch from=$&from to=$&upto

let delay_ps = 1e12*delay
let dcd_ps = 1e12*(risedelay - falldelay)
let spread_ps = 1e12*(latest - earliest)
let rise_ps = 1e12*worstrise
let fall_ps = 1e12*worstfall
let swing_v = onelevel - zerolevel
let supply_ma = -1e3*railcurrent
let delay_step_ps = 1e12*(tran1.lowdelay - tran2.highdelay)

if failures gt 0
  echo "input_buffer: $&failures measures failed at the nominal rail, no figures"
else
  print delay_ps
  print dcd_ps
  print spread_ps
  print rise_ps
  print fall_ps
  print swing_v
  print supply_ma
end
if stepfailures gt 0
  echo "input_buffer: $&stepfailures measures failed 25 mV off the rail, no delay_step_ps"
else
  print delay_step_ps
end
.endc
