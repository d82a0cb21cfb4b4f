* ==============================================================================
* output_core.spice  Triple-stacked output stages with final buffers
* ==============================================================================
* Inputs are the predriver outputs, one per domain and side, in antiphase with
* their output. Every device works inside one 1.2 V domain.

.subckt output_core lowp midp highp lown midn highn outp outn vddl vddm vddh vss

xp lowp midp highp outp vddl vddm vddh vss output_side
xn lown midn highn outn vddl vddm vddh vss output_side

.ends output_core

* ------------------------------------------------------------------------------
* One side
* ------------------------------------------------------------------------------
.subckt output_side low mid high out vddl vddm vddh vss

* final low buffer, drives the source of m1
xlbn sl low vss vss       sg13_lv_nmos w=100u l=0.13u ng=10   $ with m1 and m2, about 20 mA for a 50 ps edge into 200 fF
xlbp sl low vddl vddl     sg13_lv_pmos w=120u l=0.13u ng=12  $ sl rises about as fast as it falls, so the release leads

* pull-down stack, m1 body at ground and m2 body at its own source in an isolated p-well
xm1 x vddl sl vss         sg13_lv_nmos w=100u l=0.13u ng=10   $ same width as the buffer, equal share of ron
xm2 out gm x x            sg13_lv_nmos w=100u l=0.13u ng=10   $ same width as m1

* final high buffer, drives the source of p1; its nmos sits in a p-well at vddm
xhbp sh high vddh vddh    sg13_lv_pmos w=280u l=0.13u ng=28 $ 2.8 times the nmos stack, pmos being weaker
xhbn sh high vddm vddm    sg13_lv_nmos w=100u l=0.13u ng=10  $ sh falls about as fast as it rises, so the release leads

* pull-up stack, p1 well at vddh and p2 well at its own source
xp1 y vddm sh vddh        sg13_lv_pmos w=280u l=0.13u ng=28 $ same width as the buffer
xp2 out gm y y            sg13_lv_pmos w=280u l=0.13u ng=28 $ same width as p1

* final mid buffer, gates of m2 and p2
xmbp gm mid vddm vddm     sg13_lv_pmos w=100u l=0.13u ng=10  $ 380 um of stack gates and the ties
xmbn gm mid vddl vddl     sg13_lv_nmos w=50u l=0.13u ng=5  $ balanced with the pmos

* ties: x to vddm while out is high, y to vddl while out is low
xtx x vddl gm vddm        sg13_lv_pmos w=16u l=0.13u ng=2 $ restores x within a bit, small crowbar
xty y vddm gm vddl        sg13_lv_nmos w=8u l=0.13u ng=1  $ restores y within a bit, small crowbar

.ends output_side
