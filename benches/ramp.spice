* Ramp bench body shared by the power-up and mismatch benches
* ==============================================================================
* ramp.spice  Rails ramp, input toggles, data burst across the release
* ==============================================================================
* The pads toggle at 50 MHz through the ramp. A first run finds the moment the
* input buffer's enable releases (the first edge on dp). A second run replaces
* the slow toggling by 64 bits of PRBS7 at 10 Gb/s from 3 ns before that
* moment, then holds the input low to the end, where the held state is read.
.include fixture.spice
.include ../cells/loustak.spice
.include patterns/prbs7_64bit.spice

.param vcm=0.9 va=0.075 burst=1 slow=50e6

xsupply  vddl vddm vddh vss fixture_ramp
xburst   burst_unit pattern_prbs7_64bit
bsourcep sourcep 0 v = vcm + va*(time < burst ? tanh(8*sin(6.2831853*slow*time)) : v(burst_unit))
bsourcen sourcen 0 v = vcm - va*(time < burst ? tanh(8*sin(6.2831853*slow*time)) : v(burst_unit))
xinput   sourcep sourcen padp padn vss fixture_input
xdut     padp padn outp outn vddl vddm vddh vss loustak
xloadp   outp modp vss fixture_load
xloadn   outn modn vss fixture_load

.control
tran 2n 6u 0 2n
meas tran release_time when v(xdut.dp)=0.6 rise=1 from=1u
let release_us = release_time * 1e6
print release_us
let start = release_time - 3n
alterparam burst = $&start
reset
tran 2n 6u 0 2n
write ramp.raw
.endc
