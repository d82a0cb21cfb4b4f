* ==============================================================================
* input_buffer.spice  Terminated receiver and coupling-capacitor drive stage
* ==============================================================================

.subckt input_buffer padp padn dp dn vddl vss

* ------------------------------------------------------------------------------
* Termination
* ------------------------------------------------------------------------------
xtermp padp centre vss rppd w=8u l=1.27u b=0     $ 50 ohm, wide for matching
xtermn padn centre vss rppd w=8u l=1.27u b=0     $ 50 ohm
xcentre centre vss cap_cmim w=36u l=36u          $ 1.9 pF, 42 ohm at 2 GHz

* ------------------------------------------------------------------------------
* Rail filters
* ------------------------------------------------------------------------------
* The CML stages and the CMOS stages sit on separate filtered rails, because
* the CMOS current follows the pattern and would move the CML levels with it.
xfiltercml vddl vcml vss rppd w=26u l=1u b=0                  $ 12 ohm, 47 mV at 3.7 mA
xdecapcml vss vcml vss vss sg13_lv_nmos w=1600u l=5u ng=320   $ 100 pF, corner 160 MHz
xfiltercmos vddl vcmos vss rppd w=130u l=1u b=0               $ 2 ohm, 20 mV at 8 mA
xdecapcmos vss vcmos vss vss sg13_lv_nmos w=6400u l=5u ng=1280 $ 400 pF, corner 200 MHz

* ------------------------------------------------------------------------------
* Pad pair
* ------------------------------------------------------------------------------
xpairp cmln padp tail vss sg13_lv_nmos w=40u l=0.13u ng=8   $ wide, near weak inversion for gain
xpairn cmlp padn tail vss sg13_lv_nmos w=40u l=0.13u ng=8
xloadp vcml cmlp vss rppd w=2u l=2.95u b=0                  $ 400 ohm
xloadn vcml cmln vss rppd w=2u l=2.95u b=0
xtail tail vss vss rppd w=4u l=2.1u b=0                     $ 150 ohm, 1.9 mA at 0.9 V common mode

* ------------------------------------------------------------------------------
* Conversion stage
* ------------------------------------------------------------------------------
* With rppd loads the stage would balance where its NMOS threshold meets the
* pad pair's common mode, which moves by 0.2 V between corners. PMOS loads
* track the NMOS across process and temperature as the next inverter's PMOS
* does, which holds the balance point near that inverter's trip point.
* The pad pair's output common mode follows VDDL one for one, so the pull-down
* gains on a load whose gate is on vss as the rail rises, and the stage's
* slow rise falls behind its fall. The loads' gates sit instead at 0.2 V,
* divided from the pad pair's tail, which the pads' common mode sets and the
* rail does not, so that the pull-down and the loads grow alike with VDDL.
xsecondp secondn cmlp second vss sg13_lv_nmos w=24u l=0.13u ng=6   $ pulls to 0.12 V against its load
xsecondn secondp cmln second vss sg13_lv_nmos w=24u l=0.13u ng=6
xloadsp secondp loadbias vcml vcml sg13_lv_pmos w=15.2u l=0.13u ng=4  $ balance at the trip point at tt; wider fails ff_cold ripple, narrower tt_hot
xloadsn secondn loadbias vcml vcml sg13_lv_pmos w=15.2u l=0.13u ng=4
xtailsecond second vss vss rppd w=13u l=0.9u b=0                   $ 20 ohm

xbiastop tail loadbias vss rppd w=0.5u l=15.4u b=0                 $ 8 kohm, 10 uA from the tail
xbiasbottom loadbias vss vss rppd w=0.5u l=38.6u b=0               $ 20 kohm, 0.71 of the tail's 0.28 V
xbiasdecap loadbias vss cap_cmim w=25u l=25u                       $ 0.9 pF, corner 30 MHz

* ------------------------------------------------------------------------------
* Conversion taper
* ------------------------------------------------------------------------------
* The first inverter's NMOS is widened, which lowers its trip point so that
* the slow rise of the conversion stage crosses it as soon after the pads as
* the fast fall does. The second stage is narrow to keep the first one's
* fan-out near 1, and the taper grows by 1.3 to 2.2 a stage from there.
* The third stage is the enable gate. While disabled the NAND holds its
* output high and the NOR holds its output low, so dp sits low and dn high.
* Both take the enable only while the data is low, which the latches ensure.
xfirstnp onep secondp vss vss sg13_lv_nmos w=15u l=0.13u ng=3              $ P to N of 1.5, trip point lowered
xfirstpp onep secondp vcmos vcmos sg13_lv_pmos w=22u l=0.13u ng=4
xfirstnn onen secondn vss vss sg13_lv_nmos w=15u l=0.13u ng=3
xfirstpn onen secondn vcmos vcmos sg13_lv_pmos w=22u l=0.13u ng=4

xtwonp twop onep vss vss sg13_lv_nmos w=6u l=0.13u                          $ light load on the first inverter
xtwopp twop onep vcmos vcmos sg13_lv_pmos w=13u l=0.13u ng=3
xtwonn twon onen vss vss sg13_lv_nmos w=6u l=0.13u
xtwopn twon onen vcmos vcmos sg13_lv_pmos w=13u l=0.13u ng=3

xthreenp threep twop gatedp vss sg13_lv_nmos w=16u l=0.13u ng=4     $ twice, for the series pair
xgatep gatedp en vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xthreepp threep twop vcmos vcmos sg13_lv_pmos w=18u l=0.13u ng=4
xholdp threep en vcmos vcmos sg13_lv_pmos w=2u l=0.13u
xthreenn threen twon vss vss sg13_lv_nmos w=10.5u l=0.13u ng=2    $ evens the NOR's fall with its rise
xholdn threen enb vss vss sg13_lv_nmos w=1u l=0.13u
xthreepn threen twon gatedn vcmos sg13_lv_pmos w=33u l=0.13u ng=7    $ twice, for the series pair
xgaten gatedn enb vcmos vcmos sg13_lv_pmos w=33u l=0.13u ng=7

xfournp fourp threep vss vss sg13_lv_nmos w=14u l=0.13u ng=3                $ 1.3 times the gate's input
xfourpp fourp threep vcmos vcmos sg13_lv_pmos w=31u l=0.13u ng=6
xfournn fourn threen vss vss sg13_lv_nmos w=14u l=0.13u ng=3
xfourpn fourn threen vcmos vcmos sg13_lv_pmos w=31u l=0.13u ng=6

xfivenp fivep fourp vss vss sg13_lv_nmos w=26u l=0.13u ng=5                 $ fan-out 1.8
xfivepp fivep fourp vcmos vcmos sg13_lv_pmos w=57u l=0.13u ng=12
xfivenn fiven fourn vss vss sg13_lv_nmos w=26u l=0.13u ng=5
xfivepn fiven fourn vcmos vcmos sg13_lv_pmos w=57u l=0.13u ng=12

* ------------------------------------------------------------------------------
* Drive stage
* ------------------------------------------------------------------------------
xdrivenp dp fivep vss vss sg13_lv_nmos w=57u l=0.13u ng=12                  $ 23 ps edge into 330 fF at tt
xdrivepp dp fivep vcmos vcmos sg13_lv_pmos w=125u l=0.13u ng=25
xdrivenn dn fiven vss vss sg13_lv_nmos w=57u l=0.13u ng=12
xdrivepn dn fiven vcmos vcmos sg13_lv_pmos w=125u l=0.13u ng=25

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

xreadyn ready trigger vss vss sg13_lv_nmos w=1u l=0.13u
xreadyp ready trigger vcmos vcmos sg13_lv_pmos w=2u l=0.13u

* ------------------------------------------------------------------------------
* Release latches
* ------------------------------------------------------------------------------
* The first latch takes ready only while the data is high (onen high), and
* the second passes it on only while the data is low (onep high). The enable
* therefore changes at the start of a low bit, one stage ahead of the NAND
* and NOR, and settles before the gates see the next rising edge.
xmasterreset masterb ready vcmos vcmos sg13_lv_pmos w=2u l=0.13u
xmasterset masterb ready masterx vss sg13_lv_nmos w=4u l=0.13u
xmasterdata masterx onen vss vss sg13_lv_nmos w=6u l=0.13u         $ the same load on onen as on onep
xmasterkeepn masterb master vss vss sg13_lv_nmos w=1u l=0.13u
xmasterkeepp masterb master vcmos vcmos sg13_lv_pmos w=1u l=0.13u  $ the set path overrides it
xmasterinvn master masterb vss vss sg13_lv_nmos w=2u l=0.13u
xmasterinvp master masterb vcmos vcmos sg13_lv_pmos w=4u l=0.13u

* The second latch's own node is enb, which the set path pulls down within
* 60 ps at tt, and en follows one inverter later.
xslavereset enb ready vcmos vcmos sg13_lv_pmos w=6u l=0.13u        $ overrides the keeper while ready is low
xslaveset enb master slavex vss sg13_lv_nmos w=10u l=0.13u ng=2
xslavedata slavex onep vss vss sg13_lv_nmos w=6u l=0.13u
xslavekeepn enb en vss vss sg13_lv_nmos w=2u l=0.13u               $ holds enb against the NOR's coupling
xslavekeepp enb en vcmos vcmos sg13_lv_pmos w=2u l=0.13u           $ ends a set cut short by the data
xenn en enb vss vss sg13_lv_nmos w=4u l=0.13u                      $ drives the NAND's gating NMOS
xenp en enb vcmos vcmos sg13_lv_pmos w=9u l=0.13u ng=2

.ends input_buffer
