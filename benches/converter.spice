* Level converters and keepers: data, DC heal and power-up clear
* ==============================================================================
* converter.spice  Three level converters with keepers, data, heal, power-up
* ==============================================================================
.include fixture.spice

.param period=100p ramp=33p tpat=300n tup=2.6u
.csparam period={period}
.csparam tpat={tpat}
.csparam tup={tup}
.csparam half_in={vdd/2}
.csparam half_low={vdd/2}
.csparam half_mid={(vdd+vddm)/2}
.csparam half_high={(vddm+vddh)/2}

* ------------------------------------------------------------------------------
* Load of each latch node
* ------------------------------------------------------------------------------
.subckt predriver_input in lo hi vss
xn out in lo lo sg13_lv_nmos w=1u l=0.13u  $ first stage of a predriver
xp out in hi hi sg13_lv_pmos w=2u l=0.13u  $ same
cwire in vss 10f
.ends predriver_input

* ==============================================================================
* Data copy
* ==============================================================================
xsupply vddl vddm vddh vss fixture_supply

* bits from tpat: 1 x10, 0, 1, 0 x10, 1, 0, 1, 0, 1, 1, 0, then zeros.
* Linear ramps of 33 ps give 20 ps from 20 to 80%.
vdata data 0 pwl(0 0 {tpat-ramp/2} 0 {tpat+ramp/2} 1
+ {tpat+10*period-ramp/2} 1 {tpat+10*period+ramp/2} 0
+ {tpat+11*period-ramp/2} 0 {tpat+11*period+ramp/2} 1
+ {tpat+12*period-ramp/2} 1 {tpat+12*period+ramp/2} 0
+ {tpat+22*period-ramp/2} 0 {tpat+22*period+ramp/2} 1
+ {tpat+23*period-ramp/2} 1 {tpat+23*period+ramp/2} 0
+ {tpat+24*period-ramp/2} 0 {tpat+24*period+ramp/2} 1
+ {tpat+25*period-ramp/2} 1 {tpat+25*period+ramp/2} 0
+ {tpat+26*period-ramp/2} 0 {tpat+26*period+ramp/2} 1
+ {tpat+28*period-ramp/2} 1 {tpat+28*period+ramp/2} 0)
bsourcep sourcep 0 v = {vdd}*v(data)
bsourcen sourcen 0 v = {vdd}*(1 - v(data))
rsourcep sourcep dp 50
rsourcen sourcen dn 50
cwirep dp vss 20f
cwiren dn vss 20f

xconv_low  dp dn setg_low  resetg_low  q_low  qb_low  vss  vddl level_converter coupling=7.75u
xconv_mid  dp dn setg_mid  resetg_mid  q_mid  qb_mid  vddl vddm level_converter
xconv_high dp dn setg_high resetg_high q_high qb_high vddm vddh level_converter
xkeep_low  dp    dn     setg_low  resetg_low  vss  dc_keeper source_length=110u reference_length=190u
xkeep_mid  dp    dn     setg_mid  resetg_mid  vddm dc_keeper
xkeep_high q_mid qb_mid setg_high resetg_high vddh dc_keeper

xload_q_low   q_low   vss  vddl vss predriver_input
xload_qb_low  qb_low  vss  vddl vss predriver_input
xload_q_mid   q_mid   vddl vddm vss predriver_input
xload_qb_mid  qb_mid  vddl vddm vss predriver_input
xload_q_high  q_high  vddm vddh vss predriver_input
xload_qb_high qb_high vddm vddh vss predriver_input

* low and mid latches against dp low, the high one follows q_mid
.ic v(q_low)={vdd} v(qb_low)=0 v(q_mid)={vddm} v(qb_mid)={vdd}

* ==============================================================================
* Power-up copy
* ==============================================================================
* dp stays high through the ramp, so the keeper pushes against the clear until
* the release. The first edges come at tup.
vramp_l ramp_l 0 pwl(0 0 1u {vdd})
vramp_m ramp_m 0 pwl(0 0 1u {vddm})
vramp_h ramp_h 0 pwl(0 0 1u {vddh})
lpkg_l ramp_l pkg_l 0.25n
rpkg_l pkg_l  vddl_up 0.1
lpkg_m ramp_m pkg_m 0.25n
rpkg_m pkg_m  vddm_up 0.1
lpkg_h ramp_h pkg_h 0.25n
rpkg_h pkg_h  vddh_up 0.1
lpkg_g 0      pkg_g 0.25n
rpkg_g pkg_g  vss_up  0.1

* dp follows the ramping VDDL, then falls at tup for bits 0, 1, 0
vdata_up data_up 0 pwl(0 1 {tup-ramp/2} 1 {tup+ramp/2} 0
+ {tup+period-ramp/2} 0 {tup+period+ramp/2} 1
+ {tup+2*period-ramp/2} 1 {tup+2*period+ramp/2} 0)
bsourcep_up sourcep_up 0 v = v(ramp_l)*v(data_up)
bsourcen_up sourcen_up 0 v = v(ramp_l)*(1 - v(data_up))
rsourcep_up sourcep_up dp_up 50
rsourcen_up sourcen_up dn_up 50
cwirep_up dp_up vss_up 20f
cwiren_up dn_up vss_up 20f

xconv_low_up  dp_up dn_up setg_low_up  resetg_low_up  q_low_up  qb_low_up  vss_up  vddl_up level_converter coupling=7.75u
xconv_mid_up  dp_up dn_up setg_mid_up  resetg_mid_up  q_mid_up  qb_mid_up  vddl_up vddm_up level_converter
xconv_high_up dp_up dn_up setg_high_up resetg_high_up q_high_up qb_high_up vddm_up vddh_up level_converter
xkeep_low_up  dp_up    dn_up     setg_low_up  resetg_low_up  vss_up  dc_keeper source_length=110u reference_length=190u
xkeep_mid_up  dp_up    dn_up     setg_mid_up  resetg_mid_up  vddm_up dc_keeper
xkeep_high_up q_mid_up qb_mid_up setg_high_up resetg_high_up vddh_up dc_keeper

xload_q_low_up   q_low_up   vss_up  vddl_up vss_up predriver_input
xload_qb_low_up  qb_low_up  vss_up  vddl_up vss_up predriver_input
xload_q_mid_up   q_mid_up   vddl_up vddm_up vss_up predriver_input
xload_qb_mid_up  qb_mid_up  vddl_up vddm_up vss_up predriver_input
xload_q_high_up  q_high_up  vddm_up vddh_up vss_up predriver_input
xload_qb_high_up qb_high_up vddm_up vddh_up vss_up predriver_input

.control
save dp vss vddl vddm vddh vss_up vddl_up vddm_up vddh_up
+ setg_low resetg_low q_low qb_low xconv_low.clear xconv_low.clearb xconv_low.ready
+ setg_mid resetg_mid q_mid qb_mid xconv_mid.clear xconv_mid.clearb xconv_mid.ready
+ setg_high resetg_high q_high qb_high xconv_high.clear xconv_high.clearb xconv_high.ready
+ setg_low_up resetg_low_up q_low_up qb_low_up xconv_low_up.clear xconv_low_up.clearb xconv_low_up.ready
+ setg_mid_up resetg_mid_up q_mid_up qb_mid_up xconv_mid_up.clear xconv_mid_up.clearb xconv_mid_up.ready
+ setg_high_up resetg_high_up q_high_up qb_high_up xconv_high_up.clear xconv_high_up.clearb xconv_high_up.ready

* Steps shrink at every source corner, so a 0.5 ns ceiling only sets the
* pace of the holds and the ramp. A run at tt with a 0.05 ns ceiling gave
* the same delays within 0.01 ps.
tran 1p 2.61u 0 0.5n

* ------------------------------------------------------------------------------
* Delay from dp to q across the domain middle
* ------------------------------------------------------------------------------
* Edge k of the pattern is at tpat + k*period. Runs end at edges 10 (ones) and
* 22 (zeros), single bits at 11 (a zero) and 12 (a one).
let t10 = tpat + 9.5*period
let t11 = tpat + 10.5*period
let t12 = tpat + 11.5*period
let t22 = tpat + 21.5*period

let half = half_low
meas tran low_rise_run    trig v(dp) val=$&half_in rise=1 td=$&t22 targ v(q_low) val=$&half rise=1 td=$&t22
meas tran low_rise_single trig v(dp) val=$&half_in rise=1 td=$&t11 targ v(q_low) val=$&half rise=1 td=$&t11
meas tran low_fall_run    trig v(dp) val=$&half_in fall=1 td=$&t10 targ v(q_low) val=$&half fall=1 td=$&t10
meas tran low_fall_single trig v(dp) val=$&half_in fall=1 td=$&t12 targ v(q_low) val=$&half fall=1 td=$&t12

let half = half_mid
meas tran mid_rise_run    trig v(dp) val=$&half_in rise=1 td=$&t22 targ v(q_mid) val=$&half rise=1 td=$&t22
meas tran mid_rise_single trig v(dp) val=$&half_in rise=1 td=$&t11 targ v(q_mid) val=$&half rise=1 td=$&t11
meas tran mid_fall_run    trig v(dp) val=$&half_in fall=1 td=$&t10 targ v(q_mid) val=$&half fall=1 td=$&t10
meas tran mid_fall_single trig v(dp) val=$&half_in fall=1 td=$&t12 targ v(q_mid) val=$&half fall=1 td=$&t12

let half = half_high
meas tran high_rise_run    trig v(dp) val=$&half_in rise=1 td=$&t22 targ v(q_high) val=$&half rise=1 td=$&t22
meas tran high_rise_single trig v(dp) val=$&half_in rise=1 td=$&t11 targ v(q_high) val=$&half rise=1 td=$&t11
meas tran high_fall_run    trig v(dp) val=$&half_in fall=1 td=$&t10 targ v(q_high) val=$&half fall=1 td=$&t10
meas tran high_fall_single trig v(dp) val=$&half_in fall=1 td=$&t12 targ v(q_high) val=$&half fall=1 td=$&t12

* ------------------------------------------------------------------------------
* DC heal from the forced state, and release after the ramp
* ------------------------------------------------------------------------------
meas tran low_heal  when v(q_low)=$&half_low fall=1
meas tran mid_heal  when v(q_mid)=$&half_mid fall=1
meas tran high_heal when v(q_high)=$&half_high fall=1

meas tran low_release  when v(q_low_up)=$&half_low rise=1 td=1u
meas tran mid_release  when v(q_mid_up)=$&half_mid rise=1 td=1u
meas tran high_release when v(q_high_up)=$&half_high rise=1 td=1u

* q above lo and qb below hi over the last 0.4 us of the ramp, where the span
* is 0.68 V or more. Below about 0.6 V at ss_cold the clear has no hold.
let above = v(q_low_up) - v(vss_up)
let below = v(vddl_up) - v(qb_low_up)
meas tran low_hold_q  max above from=0.6u to=1u
meas tran low_hold_qb max below from=0.6u to=1u
let above = v(q_mid_up) - v(vddl_up)
let below = v(vddm_up) - v(qb_mid_up)
meas tran mid_hold_q  max above from=0.6u to=1u
meas tran mid_hold_qb max below from=0.6u to=1u
let above = v(q_high_up) - v(vddm_up)
let below = v(vddh_up) - v(qb_high_up)
meas tran high_hold_q  max above from=0.6u to=1u
meas tran high_hold_qb max below from=0.6u to=1u

* ------------------------------------------------------------------------------
* Worst terminal voltage and excursion, whole run
* ------------------------------------------------------------------------------
* Every MOS device of a converter sits between two of these nodes or a rail.
* The keeper holds only resistors, whose ends are not bound by the 1.5 V rule.
let lo_low = v(vss)
let hi_low = v(vddl)
let lo_mid = v(vddl)
let hi_mid = v(vddm)
let lo_high = v(vddm)
let hi_high = v(vddh)
let lo_low_up = v(vss_up)
let hi_low_up = v(vddl_up)
let lo_mid_up = v(vddl_up)
let hi_mid_up = v(vddm_up)
let lo_high_up = v(vddm_up)
let hi_high_up = v(vddh_up)
let clear_low      = v(xconv_low.clear)
let clear_mid      = v(xconv_mid.clear)
let clear_high     = v(xconv_high.clear)
let clear_low_up   = v(xconv_low_up.clear)
let clear_mid_up   = v(xconv_mid_up.clear)
let clear_high_up  = v(xconv_high_up.clear)
let clearb_low     = v(xconv_low.clearb)
let clearb_mid     = v(xconv_mid.clearb)
let clearb_high    = v(xconv_high.clearb)
let clearb_low_up  = v(xconv_low_up.clearb)
let clearb_mid_up  = v(xconv_mid_up.clearb)
let clearb_high_up = v(xconv_high_up.clearb)
let ready_low      = v(xconv_low.ready)
let ready_mid      = v(xconv_mid.ready)
let ready_high     = v(xconv_high.ready)
let ready_low_up   = v(xconv_low_up.ready)
let ready_mid_up   = v(xconv_mid_up.ready)
let ready_high_up  = v(xconv_high_up.ready)

* The power-up copy is judged apart before and after tup. While the span is
* under about 0.6 V, the high keeper's current lifts the weakly held mid latch
* nodes above VDDM (by 0.25 V at a 0.35 V span, ss_cold).
let late = time gt tup - period
let early = 1 - late

foreach suffix low mid high low_up mid_up high_up
  let rail_lo = lo_$suffix
  let rail_hi = hi_$suffix
  let gate_set = v(setg_$suffix)
  let gate_reset = v(resetg_$suffix)
  let node_q = v(q_$suffix)
  let node_qb = v(qb_$suffix)
  let node_clear = clear_$suffix
  let node_clearb = clearb_$suffix
  let node_ready = ready_$suffix

  let worst = abs(gate_set - node_qb)
  foreach pair gate_reset-node_q gate_set-rail_lo gate_set-rail_hi gate_reset-rail_lo gate_reset-rail_hi node_q-node_qb node_q-rail_lo node_q-rail_hi node_qb-rail_lo node_qb-rail_hi node_clear-gate_set node_clearb-gate_reset node_ready-rail_lo node_ready-rail_hi node_ready-node_clear node_clear-rail_lo node_clear-rail_hi node_clear-node_clearb node_clearb-rail_lo node_clearb-rail_hi
    let this = abs($pair)
    let worst = worst + (this - worst)*(this gt worst)
  end
  let stress_$suffix = vecmax(worst)

  let outside = rail_lo - gate_set
  foreach node gate_set gate_reset node_q node_qb node_clear node_clearb node_ready
    let this = $node - rail_hi
    let outside = outside + (this - outside)*(this gt outside)
    let this = rail_lo - $node
    let outside = outside + (this - outside)*(this gt outside)
  end
  let excursion_$suffix = vecmax(outside)
  let edges_$suffix = vecmax(outside*late - 9*early)
  let ramp_$suffix = vecmax(outside*early - 9*late)
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Kick margin, from a sweep run by hand outside this bench at tt, ss_hot,
* ss_cold and ff_cold on one converter with its keeper: the least coupling
* for which every edge of a 45-bit pattern moved q and qb across the domain
* middle within one bit was 4.0u in the mid domain (ff_cold, against 5.2u
* used) and 5.75u in the low domain (ss_cold and ff_cold, against 7.75u
* used). The capacitance used is 1.69 and 1.82 times the least.

let low_rise_run_ps     = 1e12*low_rise_run
let low_rise_single_ps  = 1e12*low_rise_single
let low_fall_run_ps     = 1e12*low_fall_run
let low_fall_single_ps  = 1e12*low_fall_single
let mid_rise_run_ps     = 1e12*mid_rise_run
let mid_rise_single_ps  = 1e12*mid_rise_single
let mid_fall_run_ps     = 1e12*mid_fall_run
let mid_fall_single_ps  = 1e12*mid_fall_single
let high_rise_run_ps    = 1e12*high_rise_run
let high_rise_single_ps = 1e12*high_rise_single
let high_fall_run_ps    = 1e12*high_fall_run
let high_fall_single_ps = 1e12*high_fall_single

let low_heal_ns  = 1e9*low_heal
let mid_heal_ns  = 1e9*mid_heal
let high_heal_ns = 1e9*high_heal

* release is counted from the end of the ramp
let low_release_us  = 1e6*(low_release - 1e-6)
let mid_release_us  = 1e6*(mid_release - 1e-6)
let high_release_us = 1e6*(high_release - 1e-6)
let low_hold_v  = low_hold_q + (low_hold_qb - low_hold_q)*(low_hold_qb gt low_hold_q)
let mid_hold_v  = mid_hold_q + (mid_hold_qb - mid_hold_q)*(mid_hold_qb gt mid_hold_q)
let high_hold_v = high_hold_q + (high_hold_qb - high_hold_q)*(high_hold_qb gt high_hold_q)

let low_stress_v          = stress_low
let mid_stress_v          = stress_mid
let high_stress_v         = stress_high
let low_excursion_v       = excursion_low
let mid_excursion_v       = excursion_mid
let high_excursion_v      = excursion_high
let low_powerup_stress_v     = stress_low_up
let mid_powerup_stress_v     = stress_mid_up
let high_powerup_stress_v    = stress_high_up
let low_powerup_excursion_v  = ramp_low_up
let mid_powerup_excursion_v  = ramp_mid_up
let high_powerup_excursion_v = ramp_high_up
let low_first_edge_excursion_v  = edges_low_up
let mid_first_edge_excursion_v  = edges_mid_up
let high_first_edge_excursion_v = edges_high_up

print low_rise_run_ps low_rise_single_ps low_fall_run_ps low_fall_single_ps
print mid_rise_run_ps mid_rise_single_ps mid_fall_run_ps mid_fall_single_ps
print high_rise_run_ps high_rise_single_ps high_fall_run_ps high_fall_single_ps
print low_stress_v mid_stress_v high_stress_v
print low_excursion_v mid_excursion_v high_excursion_v
print low_heal_ns mid_heal_ns high_heal_ns
print low_release_us mid_release_us high_release_us
print low_hold_v mid_hold_v high_hold_v
print low_powerup_stress_v mid_powerup_stress_v high_powerup_stress_v
print low_powerup_excursion_v mid_powerup_excursion_v high_powerup_excursion_v
print low_first_edge_excursion_v mid_first_edge_excursion_v high_first_edge_excursion_v
.endc
