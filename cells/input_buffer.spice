* ==============================================================================
* input_buffer.spice  Terminated CML receiver with CMOS outputs
* ==============================================================================

.subckt input_buffer padp padn dp dn vddl vss

* ------------------------------------------------------------------------------
* Termination
* ------------------------------------------------------------------------------
xtermp padp centre vss rppd w=8u l=1.27u b=0     $ 50 ohm, wide for matching
xtermn padn centre vss rppd w=8u l=1.27u b=0     $ 50 ohm
xcentre centre vss cap_cmim w=36u l=36u          $ 1.9 pF, 42 ohm at 2 GHz

* ------------------------------------------------------------------------------
* Resistor-loaded pair
* ------------------------------------------------------------------------------
xpairp cmln padp tail vss sg13_lv_nmos w=64u l=0.13u ng=12  $ 80 % switched by 150 mV at 5 mA
xpairn cmlp padn tail vss sg13_lv_nmos w=64u l=0.13u ng=12
xloadp vddl cmlp vss rppd w=6u l=3.43u b=0       $ 160 ohm, 0.5 to 0.95 V, narrow for a small node
xloadn vddl cmln vss rppd w=6u l=3.43u b=0
xtail tail sink vss rppd w=12u l=0.75u b=0       $ 22 ohm, 5 mA at 0.9 V input with the switch
xsink sink en vss vss sg13_lv_nmos w=40u l=0.13u ng=8   $ 16 ohm tail switch

* While en is low the tail is off and cmlp is pulled down, so that the chain
* carries a zero up to the output stage. The chain then hands the output stage
* a state that agrees with its hold when the release comes.
xforcecml cmlp enb vss vss sg13_lv_nmos w=8u l=0.13u    $ well below cmln once VDDL is up
xsparecml cmln vss vss vss sg13_lv_nmos w=8u l=0.13u    $ matches the load on cmlp

* ------------------------------------------------------------------------------
* Resistor-loaded gain stage
* ------------------------------------------------------------------------------
* The CML levels leave a CMOS inverter too little overdrive, so the first
* stage is an NMOS with an rppd load and a cross-coupled PMOS lift, which
* swings from 0.15 V to the rail.
xfirstn firstn cmlp vss vss sg13_lv_nmos w=20u l=0.13u ng=4    $ 0.15 V low against the load
xfirstp firstp cmln vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xrisen vddl firstn vss rppd w=3u l=4.93u b=0                   $ 450 ohm, 2.3 mA when low
xrisep vddl firstp vss rppd w=3u l=4.93u b=0
xliftn firstn firstp vddl vddl sg13_lv_pmos w=12u l=0.13u ng=2  $ evens the rise and fall across corners
xliftp firstp firstn vddl vddl sg13_lv_pmos w=12u l=0.13u ng=2

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------
* Fan-out of 1.25 a stage, because at ss_cold a fan-out of 2 stage cannot
* finish its swing within a 100 ps bit. PMOS are 2.5 times the NMOS for equal
* edges. Cross-coupled pairs at the third, fifth and seventh stages hold the
* two sides in step, so that their rise and fall errors cancel.
xsecondnn secondn firstp vss vss sg13_lv_nmos w=8u l=0.13u ng=2          $ 40 fF on the first stage
xsecondpn secondn firstp vddl vddl sg13_lv_pmos w=20u l=0.13u ng=4
xsecondnp secondp firstn vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xsecondpp secondp firstn vddl vddl sg13_lv_pmos w=20u l=0.13u ng=4

xthirdnn thirdn secondp vss vss sg13_lv_nmos w=10u l=0.13u ng=2         $ 1.25 times the stage before
xthirdpn thirdn secondp vddl vddl sg13_lv_pmos w=25u l=0.13u ng=5
xthirdnp thirdp secondn vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xthirdpp thirdp secondn vddl vddl sg13_lv_pmos w=25u l=0.13u ng=5
xtiethirdnp thirdp thirdn vss vss sg13_lv_nmos w=2.5u l=0.13u      $ a quarter of the stage
xtiethirdpp thirdp thirdn vddl vddl sg13_lv_pmos w=6.25u l=0.13u
xtiethirdnn thirdn thirdp vss vss sg13_lv_nmos w=2.5u l=0.13u
xtiethirdpn thirdn thirdp vddl vddl sg13_lv_pmos w=6.25u l=0.13u

xfourthnn fourthn thirdp vss vss sg13_lv_nmos w=12.5u l=0.13u ng=2      $ 1.25 times the stage before
xfourthpn fourthn thirdp vddl vddl sg13_lv_pmos w=31.2u l=0.13u ng=6
xfourthnp fourthp thirdn vss vss sg13_lv_nmos w=12.5u l=0.13u ng=2
xfourthpp fourthp thirdn vddl vddl sg13_lv_pmos w=31.2u l=0.13u ng=6

xfifthnn fifthn fourthp vss vss sg13_lv_nmos w=16u l=0.13u ng=3         $ 1.25 times the stage before
xfifthpn fifthn fourthp vddl vddl sg13_lv_pmos w=40u l=0.13u ng=8
xfifthnp fifthp fourthn vss vss sg13_lv_nmos w=16u l=0.13u ng=3
xfifthpp fifthp fourthn vddl vddl sg13_lv_pmos w=40u l=0.13u ng=8
xtiefifthnp fifthp fifthn vss vss sg13_lv_nmos w=4u l=0.13u        $ a quarter of the stage
xtiefifthpp fifthp fifthn vddl vddl sg13_lv_pmos w=10u l=0.13u ng=2
xtiefifthnn fifthn fifthp vss vss sg13_lv_nmos w=4u l=0.13u
xtiefifthpn fifthn fifthp vddl vddl sg13_lv_pmos w=10u l=0.13u ng=2

xsixthnn sixthn fifthp vss vss sg13_lv_nmos w=20u l=0.13u ng=4          $ 1.25 times the stage before
xsixthpn sixthn fifthp vddl vddl sg13_lv_pmos w=50u l=0.13u ng=10
xsixthnp sixthp fifthn vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xsixthpp sixthp fifthn vddl vddl sg13_lv_pmos w=50u l=0.13u ng=10

xseventhnn seventhn sixthp vss vss sg13_lv_nmos w=25u l=0.13u ng=5      $ 1.25 times the stage before
xseventhpn seventhn sixthp vddl vddl sg13_lv_pmos w=62.5u l=0.13u ng=12
xseventhnp seventhp sixthn vss vss sg13_lv_nmos w=25u l=0.13u ng=5
xseventhpp seventhp sixthn vddl vddl sg13_lv_pmos w=62.5u l=0.13u ng=12
xtieseventhnp seventhp seventhn vss vss sg13_lv_nmos w=6.25u l=0.13u      $ a quarter of the stage
xtieseventhpp seventhp seventhn vddl vddl sg13_lv_pmos w=15.6u l=0.13u ng=3
xtieseventhnn seventhn seventhp vss vss sg13_lv_nmos w=6.25u l=0.13u
xtieseventhpn seventhn seventhp vddl vddl sg13_lv_pmos w=15.6u l=0.13u ng=3

xeighthnn eighthn seventhp vss vss sg13_lv_nmos w=31u l=0.13u ng=6      $ 1.25 times the stage before
xeighthpn eighthn seventhp vddl vddl sg13_lv_pmos w=77.5u l=0.13u ng=16
xeighthnp eighthp seventhn vss vss sg13_lv_nmos w=31u l=0.13u ng=6
xeighthpp eighthp seventhn vddl vddl sg13_lv_pmos w=77.5u l=0.13u ng=16

* ------------------------------------------------------------------------------
* Gated output stage
* ------------------------------------------------------------------------------
* While en is low both outputs float off their drivers and small devices hold
* dp low and dn high, whatever the chain does. On release en rises before enb
* falls, and each output then moves once, monotonically, to its data level, so
* a release makes a whole edge or none. The gating devices are four times the
* drivers, which leaves the edges inside 25 ps at ss_cold. Both outputs carry
* the same gating, holding and spare devices so that their delays match.
xgateoutnp gateoutnp en vss vss sg13_lv_nmos w=152u l=0.13u ng=32      $ four times the driver
xoutnp dp eighthn gateoutnp vss sg13_lv_nmos w=38u l=0.13u ng=8        $ 110 fF load, 25 ps edge
xoutpp dp eighthn gateoutpp vddl sg13_lv_pmos w=95u l=0.13u ng=19
xgateoutpp gateoutpp enb vddl vddl sg13_lv_pmos w=380u l=0.13u ng=76
xholdp dp enb vss vss sg13_lv_nmos w=4u l=0.13u                        $ holds dp low against leakage at 0.7 V
xsparep dp vddl vddl vddl sg13_lv_pmos w=8u l=0.13u

xgateoutnn gateoutnn en vss vss sg13_lv_nmos w=152u l=0.13u ng=32
xoutnn dn eighthp gateoutnn vss sg13_lv_nmos w=38u l=0.13u ng=8
xoutpn dn eighthp gateoutpn vddl sg13_lv_pmos w=95u l=0.13u ng=19
xgateoutpn gateoutpn enb vddl vddl sg13_lv_pmos w=380u l=0.13u ng=76
xholdn dn en vddl vddl sg13_lv_pmos w=8u l=0.13u                       $ holds dn high
xsparen dn vss vss vss sg13_lv_nmos w=4u l=0.13u

* ------------------------------------------------------------------------------
* Local decoupling
* ------------------------------------------------------------------------------
* The package inductance would otherwise ring with the chain's own charge near
* 1 GHz and turn the pattern into timing. The bulk capacitance sits
* behind a resistor close to the loop's impedance, which damps the ring.
xdamp vddl damp vss rppd w=50u l=0.2u b=0                    $ 2.4 ohm, near the 3.3 ohm of the loop
xdecap vss damp vss vss sg13_lv_nmos w=3200u l=1u ng=320    $ 40 pF
xfast vss vddl vss vss sg13_lv_nmos w=400u l=1u ng=40       $ 5 pF for the output edges

* ------------------------------------------------------------------------------
* Power-on timer
* ------------------------------------------------------------------------------
xtimer vddl timer vss rppd w=0.5u l=560u b=0                   $ 290 kohm
xtimecap vss timer vss vss sg13_lv_nmos w=80u l=10u ng=8        $ 10 pF, release 2 us after the ramp

* Schmitt trigger, rising threshold near 0.7 VDDL
xtripp1 triggerp timer vddl vddl sg13_lv_pmos w=1u l=0.13u      $ small, the input moves over microseconds
xtripp2 trigger timer triggerp vddl sg13_lv_pmos w=1u l=0.13u
xtripp3 triggerp trigger vss vddl sg13_lv_pmos w=0.5u l=0.13u   $ sets the low threshold
xtripn1 triggern timer vss vss sg13_lv_nmos w=0.5u l=0.13u
xtripn2 trigger timer triggern vss sg13_lv_nmos w=0.5u l=0.13u
xtripn3 triggern trigger vddl vss sg13_lv_nmos w=1u l=0.13u     $ sets the high threshold

* The last two inverters are small and long on purpose, so that en and enb
* take a few nanoseconds and the gating devices turn the output stage on
* gradually. A release in
* a few picoseconds made ngspice stop with a timestep too small in some
* mismatch samples. A converter that a slow release leaves half kicked is
* turned back by its DC keeper.
xreadyn ready trigger vss vss sg13_lv_nmos w=1u l=0.13u         $ fan-out of 3 up to the gating devices
xreadyp ready trigger vddl vddl sg13_lv_pmos w=2u l=0.13u
xwaitn wait ready vss vss sg13_lv_nmos w=3u l=0.13u
xwaitp wait ready vddl vddl sg13_lv_pmos w=6u l=0.13u
xenn en wait vss vss sg13_lv_nmos w=0.5u l=1u                  $ 0.4 pF of gating devices, a few ns
xenp en wait vddl vddl sg13_lv_pmos w=1u l=1u
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=1u                 $ 1 pF of gating devices, a few ns
xenbp enb en vddl vddl sg13_lv_pmos w=1u l=1u

.ends input_buffer
