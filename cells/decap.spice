* ==============================================================================
* decap.spice  Damped decoupling of the three domains
* ==============================================================================
* Thin-oxide nmos capacitors sit inside each domain, about 12.7 fF/um2. A third
* of each domain's capacitance is placed behind an rppd damping resistor near
* the characteristic impedance of the 0.5 nH package loop, which keeps the
* package resonance low in Q and well below the 1.1 GHz ripple.

.subckt decap vddl vddm vddh vss

* low domain, 150 pF
xlow     vss  vddl vss  vss   sg13_lv_nmos w=800u l=10u ng=80    $ 100 pF direct
xlowd    vss  dl   vss  vss   sg13_lv_nmos w=400u l=10u ng=40    $ 50 pF damped
xrlow    vddl dl   vss       rppd w=40u l=0.2u b=0              $ about 1.5 ohm

* mid domain, 150 pF, p-well at vddl
xmid     vddl vddm vddl vddl sg13_lv_nmos w=800u l=10u ng=80
xmidd    vddl dm   vddl vddl sg13_lv_nmos w=400u l=10u ng=40
xrmid    vddm dm   vss       rppd w=40u l=0.2u b=0

* high domain, 150 pF, p-well at vddm
xhigh    vddm vddh vddm vddm sg13_lv_nmos w=800u l=10u ng=80
xhighd   vddm dh   vddm vddm sg13_lv_nmos w=400u l=10u ng=40
xrhigh   vddh dh   vss       rppd w=40u l=0.2u b=0

* vddh to ground under the mos capacitors
xmim     vddh vss  cap_cmim w=140u l=140u                       $ 29 pF, 1.5 fF/um2

.ends decap
