* Stack-only bench: output core from its predrivers into the modulator load
* ==============================================================================
* stack.spice  Output core driven from predrivers, no input chain
* ==============================================================================
.include fixture.spice
.include ../cells/loustak.spice

.param period=100p edge=30p
.param pattern_start=200p

* ------------------------------------------------------------------------------
* Rails, core, loads
* ------------------------------------------------------------------------------
xsupply vddl vddm vddh vss fixture_supply
xloadp outp modp vss fixture_load
xloadn outn modn vss fixture_load

xdecap vddl vddm vddh vss decap
xcore lowp midp highp lown midn highn outp outn vddl vddm vddh vss output_core

* ------------------------------------------------------------------------------
* Predrivers fed as the converters' latches would feed them
* ------------------------------------------------------------------------------
xdrive latlp latln latmp latmn lathp lathn lowp lown midp midn highp highn vddl vddm vddh vss loustak_drive

* data 0 1 0 0 1 1 1 0 1 1 0 0 0 1 0 and back to 0, in the unit of one domain
.param t0=pattern_start
vdata data 0 pwl(0 0 {t0+1*period} 0 {t0+1*period+edge} 1 {t0+2*period} 1 {t0+2*period+edge} 0
+ {t0+4*period} 0 {t0+4*period+edge} 1 {t0+7*period} 1 {t0+7*period+edge} 0 {t0+8*period} 0 {t0+8*period+edge} 1
+ {t0+10*period} 1 {t0+10*period+edge} 0 {t0+13*period} 0 {t0+13*period+edge} 1 {t0+14*period} 1 {t0+14*period+edge} 0)
blp slp 0 v = v(data)*vdd
bln sln 0 v = (1-v(data))*vdd
bmp smp 0 v = vdd + v(data)*(vddm-vdd)
bmn smn 0 v = vdd + (1-v(data))*(vddm-vdd)
bhp shp 0 v = vddm + v(data)*(vddh-vddm)
bhn shn 0 v = vddm + (1-v(data))*(vddh-vddm)
rlp slp latlp 500
rln sln latln 500
rmp smp latmp 500
rmn smn latmn 500
rhp shp lathp 500
rhn shn lathn 500
clp latlp vss 10f
cln latln vss 10f
cmp latmp vss 10f
cmn latmn vss 10f
chp lathp vss 10f
chn lathn vss 10f

.control
tran 1p 1.8n
write stack.raw

rusage elapsed
.endc
