* Input buffer: power-on enable while VDDL ramps and the input toggles
* ==============================================================================
* input_enable.spice  Power-up hold and release of the input buffer
* ==============================================================================
.include fixture.spice

.param ramptime=1u
.param window=10u cycles=200
.csparam half={vdd/2}
.csparam low={0.3*vdd}
.csparam high={0.7*vdd}

* ------------------------------------------------------------------------------
* Ramped rail through the package, pads and loads
* ------------------------------------------------------------------------------
vramp bl 0 pwl(0 0 {ramptime} {vdd})
lpkgl bl pl 0.25n
rpkgl pl vddl 0.1
lpkgg 0 pg 0.25n
rpkgg pg vss 0.1

xinput sourcep sourcen padp padn vss fixture_input
xdut padp padn dp dn vddl vss input_buffer

* Three 30 fF coupling capacitors and 20 fF of wire on each output
cloadp dp vss 110f
cloadn dn vss 110f

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* The input toggles every 50 ns throughout, and at 10 Gb/s (1010) for 40 ns
* from window on. The first pass leaves window beyond the run to find the
* release, and the second centres the fast burst on it, so that only the
* burst needs fine time steps.
vslow slow 0 pulse(0 1 50n 25p 25p 50n 100n)
vfast fast 0 pulse(0 1 {window} 25p 25p 75p 200p {cycles})
bdata data 0 v = v(slow) + v(fast) - 2*v(slow)*v(fast)
bsourcep sourcep 0 v = 0.9 + 0.3*(v(data) - 0.5)
bsourcen sourcen 0 v = 0.9 - 0.3*(v(data) - 0.5)

.control
let stop = 4.5e-6

* ------------------------------------------------------------------------------
* First pass, slow toggling only
* ------------------------------------------------------------------------------
save xdut.en
tran 1n 4.5u 0 1n
let found = -1
meas tran found when v(xdut.en)=$&half rise=1
let burst = found - 20e-9
if found le 0
  let burst = 10e-6
end

* ------------------------------------------------------------------------------
* Second pass, burst across the release
* ------------------------------------------------------------------------------
alterparam window = $&burst
reset
save vddl vss padp padn xdut.centre dp dn
save xdut.cmlp xdut.cmln xdut.tail xdut.sink xdut.damp xdut.timer
save xdut.firstp xdut.firstn xdut.secondp xdut.secondn xdut.thirdp xdut.thirdn
save xdut.fourthp xdut.fourthn xdut.fifthp xdut.fifthn xdut.sixthp xdut.sixthn
save xdut.seventhp xdut.seventhn xdut.eighthp xdut.eighthn
save xdut.trigger xdut.triggerp xdut.triggern xdut.ready xdut.wait xdut.en xdut.enb xdut.gateoutnp xdut.gateoutpp xdut.gateoutnn xdut.gateoutpn
tran 1n 4.5u 0 1n

let release = -1
meas tran release when v(xdut.en)=$&half rise=1
let release_us = 1e6*release

* Hold, from the time VDDL passes 0.7 V until 5 ns before the release
let from = -1
meas tran from when v(vddl)=0.7 rise=1
let upto = release - 5e-9
let held = (time gt from) * (time lt upto)
let hold_dp_v = vecmax(v(dp)*held)
let hold_dn_v = vecmax((v(vddl) - v(dn))*held)

* Release, counted as crossings of 30 % and 70 % of VDDL by dp in the 50 ns
* around it. Equal counts mean that every edge is a whole edge.
let n = length(time)
let inside = (time[1,n-1] gt release - 10e-9) * (time[1,n-1] lt release + 40e-9)
let lowside = v(dp) gt low
let highside = v(dp) gt high
let lowcount = mean(abs(lowside[1,n-1] - lowside[0,n-2])*inside)*(n-1)
let highcount = mean(abs(highside[1,n-1] - highside[0,n-2])*inside)*(n-1)
let edges = highcount
let runts = abs(lowcount - highcount)

* Largest difference between any two nets of the cell over the run, which
* bounds every device's |Vgs|, |Vgd| and |Vds|, and over the last 20 ns
let top = v(vddl)
let bottom = v(vddl)
foreach net vss padp padn xdut.centre dp dn xdut.cmlp xdut.cmln xdut.tail xdut.sink xdut.damp xdut.timer xdut.firstp xdut.firstn xdut.secondp xdut.secondn xdut.thirdp xdut.thirdn xdut.fourthp xdut.fourthn xdut.fifthp xdut.fifthn xdut.sixthp xdut.sixthn xdut.seventhp xdut.seventhn xdut.eighthp xdut.eighthn xdut.trigger xdut.triggerp xdut.triggern xdut.ready xdut.wait xdut.en xdut.enb xdut.gateoutnp xdut.gateoutpp xdut.gateoutnn xdut.gateoutpn
  let top = (top + v($net) + abs(top - v($net)))/2
  let bottom = (bottom + v($net) - abs(bottom - v($net)))/2
end
let spread = top - bottom
let stress_v = vecmax(spread)
let last = time gt (stop - 20e-9)
let static_v = vecmax(spread*last)

if (tran1.found le 0) or (release le 0) or (from le 0)
  echo "input_enable: the release or the hold was not found, no figures"
else
  print release_us
  print hold_dp_v
  print hold_dn_v
  print edges
  print runts
  print stress_v
  print static_v
end
.endc
