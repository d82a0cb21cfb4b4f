Noise bench: random jitter of the chain, estimated from .noise at each stage's crossing
* ==============================================================================
* noise.spice  Random jitter estimate of the chain from .noise
* ==============================================================================
* A stage's share is its output noise at its crossing divided by the slope of
* that output at its crossing in an edge transient. Noise is integrated from
* 6 MHz, the corner of a golden CDR at 10 Gb/s, to 100 GHz.
*
* The pad pair is linear about balanced pads and settles within its crossing,
* so its noise at cmlp - cmln with both pads at 0.9 V gives the estimate. The
* stages behind it are not linear there: at balanced pads dp and dn both sit
* at VDDL. Each of them (conversion stage, taper, converters, predrivers, mid
* delay) is read held at its own switching threshold instead, its input fed
* back from its output through a low-pass, counting its own devices only.
* Held there, its noise is that of a stage resting at full gain. Half of it
* lies below 60 to 800 MHz at tt (the conversion stage 2 GHz), a time scale
* of 0.2 to 3 ns against 20 to 80 % edges of 20 to 45 ps, while half of the
* pair's lies above 7 GHz. These stationary figures are printed as upper
* bounds and are not summed into the estimate.
*
* Left out of the estimate: every stage behind the pair (bounds only), the
* output core (its split-gate final buffers and the stack have no static
* state that stands for their crossing), supply noise other than the thermal
* noise of the package and filter resistors, noise below 6 MHz and the
* source's own jitter. The source resistors' thermal noise is counted.
.include fixture.spice
.include ../cells/loustak.spice

* KLU stops at .noise. This option comes after the header's klu and wins, so
* every analysis of the deck runs on Sparse 1.3, as run.log shows.
.option sparse

.param vcm=0.9 va=0.15 held=1 holdcap=1f

* ------------------------------------------------------------------------------
* Threshold bias
* ------------------------------------------------------------------------------
* rsense and rforce are 1 Gohm and 1 Tohm except while their stage is read,
* then 1 ohm and 1 mohm. The input then follows the output at DC, within the
* drop of its driver's current across rsense, and holdcap grounds it above
* 200 Hz. The low values are set only while reading, because the held
* operating points fail to converge with rsense at 1 ohm. holdcap is 1 fF in
* the transient, which stopped on a timestep too small with 1 mF in place.
.subckt threshold_bias output input
esense sense  0     output 0 1
rsense sense  hold  1g noisy=0
chold  hold   0     {holdcap}
rforce hold   input 1t noisy=0
.ends threshold_bias

* The same with the input vshift above the output, for the split gates of the
* high converter
.subckt threshold_bias_shifted output input
esense sense  0     output 0 1
rsense sense  hold  1g noisy=0
chold  hold   0     {holdcap}
vshift force  hold  0
rforce force  input 1t noisy=0
.ends threshold_bias_shifted

* ------------------------------------------------------------------------------
* Rails, pads, driver and modulator
* ------------------------------------------------------------------------------
* 25 ps edges 200 ps apart from 0.1 ns, judged from 0.35 ns. The mid delay's
* output crosses 0.5 ns behind the pads at ss_hot, and the run ends at 1.45 ns
* so that it crosses twice each way in the judged part. The DC values hold
* the data low, as at the start of the transient, and held = 0 balances the
* pads for the noise of the pair.
xsupply  vddl vddm vddh vss fixture_supply
vsourcep sourcep 0 dc {vcm-held*va} ac 1 pulse({vcm-va} {vcm+va} 0.1n 25p 25p 175p 400p)
vsourcen sourcen 0 dc {vcm+held*va} pulse({vcm+va} {vcm-va} 0.1n 25p 25p 175p 400p)
xinput   sourcep sourcen padp padn vss fixture_input
xdut     padp padn outp outn vddl vddm vddh vss loustak
xloadp   outp modp vss fixture_load
xloadn   outn modn vss fixture_load

* The release latches see balanced data in the noise operating points and
* settle half set, so the enable is held on by sources.
eenable   xdut.xinput.en  0 xdut.xinput.vcmos 0 1
eenableb  xdut.xinput.enb 0 vss 0 1

* ------------------------------------------------------------------------------
* Stage outputs, p side less n side
* ------------------------------------------------------------------------------
eprobe_pair                  probe_pair                  0 xdut.xinput.cmlp xdut.xinput.cmln 1
eprobe_front                 probe_front                 0 xdut.xinput.secondp xdut.xinput.secondn 1
eprobe_one                   probe_one                   0 xdut.xinput.onep xdut.xinput.onen 1
eprobe_two                   probe_two                   0 xdut.xinput.twop xdut.xinput.twon 1
eprobe_three                 probe_three                 0 xdut.xinput.threep xdut.xinput.threen 1
eprobe_four                  probe_four                  0 xdut.xinput.fourp xdut.xinput.fourn 1
eprobe_five                  probe_five                  0 xdut.xinput.fivep xdut.xinput.fiven 1
eprobe_drive                 probe_drive                 0 xdut.dp xdut.dn 1
eprobe_low_converter         probe_low_converter         0 xdut.xback.xchain.ql xdut.xback.xchain.qlb 1
eprobe_mid_converter         probe_mid_converter         0 xdut.xback.xchain.qm xdut.xback.xchain.qmb 1
eprobe_high_converter        probe_high_converter        0 xdut.xback.xchain.qh xdut.xback.xchain.qhb 1
eprobe_low_predriver_first   probe_low_predriver_first   0 xdut.xback.xchain.xprelp.a xdut.xback.xchain.xpreln.a 1
eprobe_low_predriver_second  probe_low_predriver_second  0 xdut.xback.lowp xdut.xback.lown 1
eprobe_mid_predriver_first   probe_mid_predriver_first   0 xdut.xback.xchain.xpremp.a xdut.xback.xchain.xpremn.a 1
eprobe_mid_predriver_second  probe_mid_predriver_second  0 xdut.xback.mdp xdut.xback.mdn 1
eprobe_mid_delay_first       probe_mid_delay_first       0 xdut.xback.xchain.xdelmp.a xdut.xback.xchain.xdelmn.a 1
eprobe_mid_delay_second      probe_mid_delay_second      0 xdut.xback.midp xdut.xback.midn 1
eprobe_high_predriver_first  probe_high_predriver_first  0 xdut.xback.xchain.xprehp.a xdut.xback.xchain.xprehn.a 1
eprobe_high_predriver_second probe_high_predriver_second 0 xdut.xback.highp xdut.xback.highn 1

* ------------------------------------------------------------------------------
* Sets of stages read at one operating point
* ------------------------------------------------------------------------------
* No stage of a set drives the input of another, and the stage after each one
* drives a node that is forced or held, so a stage's own devices reach the
* set's probe through its own output alone. The post splits the probe's noise
* by device.
bset_a probe_set_a 0 v = v(probe_one) + v(probe_three) + v(probe_five) + v(probe_low_converter)
+ + v(probe_mid_converter) + v(probe_high_converter) + v(probe_low_predriver_second)
bset_b probe_set_b 0 v = v(probe_two) + v(probe_four) + v(probe_drive) + v(probe_low_predriver_first)
+ + v(probe_mid_predriver_first) + v(probe_high_predriver_first) + v(probe_mid_delay_first)
bset_c probe_set_c 0 v = v(probe_mid_predriver_second) + v(probe_mid_delay_second)
+ + v(probe_high_predriver_second)

* ------------------------------------------------------------------------------
* Threshold bias of each stage, output then input
* ------------------------------------------------------------------------------
xbias_one_p                   xdut.xinput.onep  xdut.xinput.secondp threshold_bias
xbias_one_n                   xdut.xinput.onen  xdut.xinput.secondn threshold_bias
xbias_two_p                   xdut.xinput.twop  xdut.xinput.onep    threshold_bias
xbias_two_n                   xdut.xinput.twon  xdut.xinput.onen    threshold_bias
xbias_three_p                 xdut.xinput.threep xdut.xinput.twop   threshold_bias
xbias_three_n                 xdut.xinput.threen xdut.xinput.twon   threshold_bias
xbias_four_p                  xdut.xinput.fourp xdut.xinput.threep  threshold_bias
xbias_four_n                  xdut.xinput.fourn xdut.xinput.threen  threshold_bias
xbias_five_p                  xdut.xinput.fivep xdut.xinput.fourp   threshold_bias
xbias_five_n                  xdut.xinput.fiven xdut.xinput.fourn   threshold_bias
xbias_drive_p                 xdut.dp           xdut.xinput.fivep   threshold_bias
xbias_drive_n                 xdut.dn           xdut.xinput.fiven   threshold_bias

xbias_low_converter_p         xdut.xback.xchain.ql  xdut.xback.xchain.xconverters.resetl threshold_bias
xbias_low_converter_n         xdut.xback.xchain.qlb xdut.xback.xchain.xconverters.setl   threshold_bias
xbias_mid_converter_p         xdut.xback.xchain.qm  xdut.xback.xchain.xconverters.resetm threshold_bias
xbias_mid_converter_n         xdut.xback.xchain.qmb xdut.xback.xchain.xconverters.setm   threshold_bias

* The high converter's PMOS gates sit apart from its NMOS gates, by the gap
* that the transient shows at the latch's crossing.
xbias_high_converter_p        xdut.xback.xchain.qh  xdut.xback.xchain.xconverters.resetnh threshold_bias
xbias_high_converter_n        xdut.xback.xchain.qhb xdut.xback.xchain.xconverters.setnh   threshold_bias
xbias_high_converter_pmos_p   xdut.xback.xchain.qh  xdut.xback.xchain.xconverters.resetph threshold_bias_shifted
xbias_high_converter_pmos_n   xdut.xback.xchain.qhb xdut.xback.xchain.xconverters.setph   threshold_bias_shifted

xbias_low_predriver_first_p   xdut.xback.xchain.xprelp.a xdut.xback.xchain.qlb       threshold_bias
xbias_low_predriver_first_n   xdut.xback.xchain.xpreln.a xdut.xback.xchain.ql        threshold_bias
xbias_low_predriver_second_p  xdut.xback.lowp            xdut.xback.xchain.xprelp.a  threshold_bias
xbias_low_predriver_second_n  xdut.xback.lown            xdut.xback.xchain.xpreln.a  threshold_bias
xbias_mid_predriver_first_p   xdut.xback.xchain.xpremp.a xdut.xback.xchain.qmb       threshold_bias
xbias_mid_predriver_first_n   xdut.xback.xchain.xpremn.a xdut.xback.xchain.qm        threshold_bias
xbias_mid_predriver_second_p  xdut.xback.mdp             xdut.xback.xchain.xpremp.a  threshold_bias
xbias_mid_predriver_second_n  xdut.xback.mdn             xdut.xback.xchain.xpremn.a  threshold_bias
xbias_mid_delay_first_p       xdut.xback.xchain.xdelmp.a xdut.xback.mdp              threshold_bias
xbias_mid_delay_first_n       xdut.xback.xchain.xdelmn.a xdut.xback.mdn              threshold_bias
xbias_mid_delay_second_p      xdut.xback.midp            xdut.xback.xchain.xdelmp.a  threshold_bias
xbias_mid_delay_second_n      xdut.xback.midn            xdut.xback.xchain.xdelmn.a  threshold_bias
xbias_high_predriver_first_p  xdut.xback.xchain.xprehp.a xdut.xback.xchain.qhb       threshold_bias
xbias_high_predriver_first_n  xdut.xback.xchain.xprehn.a xdut.xback.xchain.qh        threshold_bias
xbias_high_predriver_second_p xdut.xback.highp           xdut.xback.xchain.xprehp.a  threshold_bias
xbias_high_predriver_second_n xdut.xback.highn           xdut.xback.xchain.xprehn.a  threshold_bias

* ------------------------------------------------------------------------------
* Held state of the back end
* ------------------------------------------------------------------------------
* Data low. Each rhold is 1 Tohm except while a set ahead of its node is read,
* then 1 mohm, so that the stages past the set stay in a held state and the
* operating point converges.
rhold_ql   xdut.xback.xchain.ql  vss               1t noisy=0
rhold_qlb  xdut.xback.xchain.qlb xdut.xback.vddl_f 1t noisy=0
rhold_qm   xdut.xback.xchain.qm  xdut.xback.vddl_f 1t noisy=0
rhold_qmb  xdut.xback.xchain.qmb xdut.xback.vddm_f 1t noisy=0
rhold_qh   xdut.xback.xchain.qh  xdut.xback.vddm_f 1t noisy=0
rhold_qhb  xdut.xback.xchain.qhb xdut.xback.vddh_f 1t noisy=0
rhold_lowp  xdut.xback.lowp  xdut.xback.vddl_f 1t noisy=0
rhold_lown  xdut.xback.lown  vss               1t noisy=0
rhold_mdp   xdut.xback.mdp   xdut.xback.vddm_f 1t noisy=0
rhold_mdn   xdut.xback.mdn   xdut.xback.vddl_f 1t noisy=0
rhold_midp  xdut.xback.midp  xdut.xback.vddm_f 1t noisy=0
rhold_midn  xdut.xback.midn  xdut.xback.vddl_f 1t noisy=0
rhold_highp xdut.xback.highp xdut.xback.vddh_f 1t noisy=0
rhold_highn xdut.xback.highn xdut.xback.vddm_f 1t noisy=0

.control
* Each sweep runs past 100 GHz so that the band's top edge lies inside it.

* ------------------------------------------------------------------------------
* Source amplitude for 300 mV pp at the pads
* ------------------------------------------------------------------------------
op
let ratio = (v(padp) - v(padn)) / (v(sourcep) - v(sourcen))
let amplitude = 0.075 / ratio
alterparam va = $&amplitude
reset

* ------------------------------------------------------------------------------
* Edge transient
* ------------------------------------------------------------------------------
save padp padn probe_pair probe_front probe_one probe_two probe_three probe_four probe_five probe_drive
+ probe_low_converter probe_mid_converter probe_high_converter
+ probe_low_predriver_first probe_low_predriver_second probe_mid_predriver_first probe_mid_predriver_second
+ probe_mid_delay_first probe_mid_delay_second probe_high_predriver_first probe_high_predriver_second
+ xdut.xback.xchain.xconverters.setnh xdut.xback.xchain.xconverters.setph
+ xdut.xback.xchain.xconverters.resetnh xdut.xback.xchain.xconverters.resetph
tran 1p 1.45n 0 1p
write noise_edges.raw
alterparam holdcap = 1m
reset

* The high converter's PMOS gates are held apart from its NMOS gates by the
* mean gap at the last rising and falling crossings of its latch.
let setgap = v(xdut.xback.xchain.xconverters.setph) - v(xdut.xback.xchain.xconverters.setnh)
let resetgap = v(xdut.xback.xchain.xconverters.resetph) - v(xdut.xback.xchain.xconverters.resetnh)
meas tran setgaprise find setgap when probe_high_converter=0 rise=last
meas tran setgapfall find setgap when probe_high_converter=0 fall=last
meas tran resetgaprise find resetgap when probe_high_converter=0 rise=last
meas tran resetgapfall find resetgap when probe_high_converter=0 fall=last
let high_set_gap_v = (setgaprise + setgapfall)/2
let high_reset_gap_v = (resetgaprise + resetgapfall)/2
print high_set_gap_v high_reset_gap_v
alter v.xbias_high_converter_pmos_p.vshift dc = $&high_reset_gap_v
alter v.xbias_high_converter_pmos_n.vshift dc = $&high_set_gap_v

* The transient's save list would leave the noise runs nothing to write.
delete all

* ------------------------------------------------------------------------------
* Set a
* ------------------------------------------------------------------------------
foreach node mdp mdn midp midn highp highn
  alter rhold_{$node} = 1m
end
foreach bias one_p one_n three_p three_n five_p five_n low_converter_p low_converter_n
+ mid_converter_p mid_converter_n high_converter_p high_converter_n high_converter_pmos_p
+ high_converter_pmos_n low_predriver_second_p low_predriver_second_n
  alter r.xbias_{$bias}.rsense = 1
  alter r.xbias_{$bias}.rforce = 1m
end
noise v(probe_set_a) vsourcep dec 10 6e6 1.2e11 1
setplot previous
write noise_set_a.raw all
foreach bias one_p one_n three_p three_n five_p five_n low_converter_p low_converter_n
+ mid_converter_p mid_converter_n high_converter_p high_converter_n high_converter_pmos_p
+ high_converter_pmos_n low_predriver_second_p low_predriver_second_n
  alter r.xbias_{$bias}.rsense = 1g
  alter r.xbias_{$bias}.rforce = 1t
end

* ------------------------------------------------------------------------------
* Set b
* ------------------------------------------------------------------------------
foreach node lowp lown
  alter rhold_{$node} = 1m
end
foreach node mdp mdn
  alter rhold_{$node} = 1t
end
foreach bias two_p two_n four_p four_n drive_p drive_n low_predriver_first_p low_predriver_first_n
+ mid_predriver_first_p mid_predriver_first_n high_predriver_first_p high_predriver_first_n
+ mid_delay_first_p mid_delay_first_n
  alter r.xbias_{$bias}.rsense = 1
  alter r.xbias_{$bias}.rforce = 1m
end
noise v(probe_set_b) vsourcep dec 10 6e6 1.2e11 1
setplot previous
write noise_set_b.raw all
foreach bias two_p two_n four_p four_n drive_p drive_n low_predriver_first_p low_predriver_first_n
+ mid_predriver_first_p mid_predriver_first_n high_predriver_first_p high_predriver_first_n
+ mid_delay_first_p mid_delay_first_n
  alter r.xbias_{$bias}.rsense = 1g
  alter r.xbias_{$bias}.rforce = 1t
end

* ------------------------------------------------------------------------------
* Set c
* ------------------------------------------------------------------------------
foreach node midp midn highp highn
  alter rhold_{$node} = 1t
end
foreach bias mid_predriver_second_p mid_predriver_second_n mid_delay_second_p mid_delay_second_n
+ high_predriver_second_p high_predriver_second_n
  alter r.xbias_{$bias}.rsense = 1
  alter r.xbias_{$bias}.rforce = 1m
end
noise v(probe_set_c) vsourcep dec 10 6e6 1.2e11 1
setplot previous
write noise_set_c.raw all

* ------------------------------------------------------------------------------
* Pad pair and conversion stage at balanced pads, latches held
* ------------------------------------------------------------------------------
alterparam held = 0
reset
foreach node ql qlb qm qmb qh qhb
  alter rhold_{$node} = 1m
end
noise v(probe_pair) vsourcep dec 10 6e6 1.2e11 1
setplot previous
write noise_pair.raw all
noise v(probe_front) vsourcep dec 10 6e6 1.2e11 1
setplot previous
write noise_front.raw all
.endc
