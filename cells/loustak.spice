* ==============================================================================
* loustak.spice  Top netlist of the driver, with estimated wire loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Predrivers and mid delays of both sides
* ------------------------------------------------------------------------------
* The low and high chains are balanced. Their releasing edge leads only by
* what the final buffers give it, because a skew built into seven stages cut
* single bits short. The mid chain has two more, smaller stages, so it lags.
* The chains run from the package rails: from the 4 ohm filters their current
* sagged the spans during bursts and single bits were lost.
.subckt loustak_drive latlp latln latmp latmn lathp lathn lowp lown midp midn highp highn
+ vddl vddm vddh vss

xprelp latlp lowp vss vddl predriver wn1=1.67u wp1=3.33u wn2=2.87u wp2=5.73u wn3=4.93u wp3=9.85u wn4=8.47u wp4=16.9u wn5=14.6u wp5=29.1u wn6=25u wp6=50.1u wn7=43u wp7=86.1u
xpreln latln lown vss vddl predriver wn1=1.67u wp1=3.33u wn2=2.87u wp2=5.73u wn3=4.93u wp3=9.85u wn4=8.47u wp4=16.9u wn5=14.6u wp5=29.1u wn6=25u wp6=50.1u wn7=43u wp7=86.1u
xpremp latmp mdp vddl vddm predriver wn1=1.33u wp1=2.67u wn2=1.99u wp2=3.99u wn3=2.98u wp3=5.97u wn4=4.46u wp4=8.93u wn5=6.68u wp5=13.4u wn6=9.99u wp6=20u wn7=14.9u wp7=29.9u
xpremn latmn mdn vddl vddm predriver wn1=1.33u wp1=2.67u wn2=1.99u wp2=3.99u wn3=2.98u wp3=5.97u wn4=4.46u wp4=8.93u wn5=6.68u wp5=13.4u wn6=9.99u wp6=20u wn7=14.9u wp7=29.9u
xdelmp mdp midp vddl vddm mid_delay wn1=22.3u wp1=44.7u wn2=33.4u wp2=66.9u
xdelmn mdn midn vddl vddm mid_delay wn1=22.3u wp1=44.7u wn2=33.4u wp2=66.9u
xprehp lathp highp vddm vddh predriver wn1=1.67u wp1=3.33u wn2=3.09u wp2=6.19u wn3=5.74u wp3=11.5u wn4=10.7u wp4=21.3u wn5=19.8u wp5=39.6u wn6=36.8u wp6=73.5u wn7=68.2u wp7=136u
xprehn lathn highn vddm vddh predriver wn1=1.67u wp1=3.33u wn2=3.09u wp2=6.19u wn3=5.74u wp3=11.5u wn4=10.7u wp4=21.3u wn5=19.8u wp5=39.6u wn6=36.8u wp6=73.5u wn7=68.2u wp7=136u

.ends loustak_drive

* ------------------------------------------------------------------------------
* The driver
* ------------------------------------------------------------------------------
.subckt loustak padp padn outp outn vddl vddm vddh vss

* filtered domains of the converters
xfilterl  vddl vddl_f  vddl_f vss     vss supply_filter
xfiltermt vddm vddm_f  vddm_f vddlm_f vss supply_filter
xfiltermb vddl vddlm_f vddm_f vddlm_f vss supply_filter
xfilterht vddh vddh_f  vddh_f vddmh_f vss supply_filter
xfilterhb vddm vddmh_f vddh_f vddmh_f vss supply_filter
xdecap    vddl vddm vddh vss decap

* receiver, on the package rail since its current hardly moves
xinput padp padn dp dn vddl vss input_buffer

* level converters, the high keeper steered by the mid latch
xconvl dp dn setl resetl ql qlb vss    vddl_f level_converter coupling=9.5u
xconvm dp dn setm resetm qm qmb vddlm_f vddm_f level_converter
xconvh dp dn seth reseth qh qhb vddmh_f vddh_f level_converter
xkeepl dp dn setl resetl vss    dc_keeper source_length=110u reference_length=190u
xkeepm dp dn setm resetm vddm_f dc_keeper
xkeeph qm qmb seth reseth vddh_f dc_keeper

* predrivers and the output stage, on the package rails
xdrive ql qlb qm qmb qh qhb lowp lown midp midn highp highn vddl vddm vddh vss loustak_drive
xcore lowp midp highp lown midn highn outp outn vddl vddm vddh vss output_core

* estimated wire loads
cwdp    dp    vss 20f
cwdn    dn    vss 20f
cwql    ql    vss 10f
cwqlb   qlb   vss 10f
cwqm    qm    vss 10f
cwqmb   qmb   vss 10f
cwqh    qh    vss 10f
cwqhb   qhb   vss 10f
cwlowp  lowp  vss 30f
cwlown  lown  vss 30f
cwmidp  midp  vss 30f
cwmidn  midn  vss 30f
cwhighp highp vss 40f
cwhighn highn vss 40f
cwoutp  outp  vss 40f
cwoutn  outn  vss 40f

.ends loustak
