* ==============================================================================
* level_converter.spice  Capacitively coupled level converter with clear
* ==============================================================================
* The MIM capacitors kick only the set and reset gates, whose DC level comes
* from a dc_keeper. Each gate drives an NMOS and a PMOS onto its latch node, so
* the rising node is pulled up as hard as the other is pulled down. With the
* NMOS alone the latch pull-up had to stay weak for the keeper to win, and the
* rising node lagged by 65 to 100 ps.
*
* coupling is the side of each square MIM. It sets the kick ratio
* C/(C+Cgate), which is kept near the keeper's k of the same domain:
* 6.4u in the mid and high domains (k = 0.40), 9.5u in the low domain
* (k = 0.63), with 16u set and reset devices.

.subckt level_converter inp inn setg resetg q qb lo hi coupling=6.4u

* ------------------------------------------------------------------------------
* Coupling
* ------------------------------------------------------------------------------
xcset   setg   inp cap_cmim w={coupling} l={coupling}  $ top plate on the gate, see coupling above
xcreset resetg inn cap_cmim w={coupling} l={coupling}  $ same as xcset

* ------------------------------------------------------------------------------
* Set and reset devices
* ------------------------------------------------------------------------------
xsetn   qb setg   lo lo sg13_lv_nmos w=16u l=0.13u ng=4  $ drives the seven-stage predriver's first stage within a bit
xsetp   qb setg   hi hi sg13_lv_pmos w=16u l=0.13u ng=4  $ as wide as xsetn, since its rising edge lagged at 7u
xresetn q  resetg lo lo sg13_lv_nmos w=16u l=0.13u ng=4  $ same as xsetn
xresetp q  resetg hi hi sg13_lv_pmos w=16u l=0.13u ng=4  $ same as xsetp

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
xlatchnq  q  qb lo lo sg13_lv_nmos w=0.5u l=0.13u  $ holds only, small against the set and reset devices
xlatchpq  q  qb hi hi sg13_lv_pmos w=0.5u l=0.13u  $ same as xlatchnq
xlatchnqb qb q  lo lo sg13_lv_nmos w=0.5u l=0.13u  $ same as xlatchnq
xlatchpqb qb q  hi hi sg13_lv_pmos w=0.5u l=0.13u  $ same as xlatchnq

* ------------------------------------------------------------------------------
* Power-on clear
* ------------------------------------------------------------------------------
* ready lags the span by about 2 us, and clear holds setg at lo and resetg at
* hi until ready passes the high trip of the detector. Below a span of about
* 0.5 V (0.6 V at ss_cold) every device is in weak inversion and the clear
* cannot overrule the keeper, but two such spans stay below 1.5 V.
* No edge may arrive while the clear holds. A held gate kicked by an edge
* leaves the domain by up to 0.5 V.
xrdelay  ready hi lo rppd w=0.5u l=1700u b=0              $ about 0.9 Mohm, release about 1 us after the ramp at tt
xcdelay  lo ready lo lo sg13_lv_nmos w=20u l=10u ng=2      $ MOS capacitor, about 2.4 pF once inverted
xdetectp clear ready hi hi sg13_lv_pmos w=4u l=0.13u       $ strong against xdetectn, so the trip sits high
xdetectn clear ready lo lo sg13_lv_nmos w=0.5u l=1u        $ weak, long, keeps clear high at low spans
xclearp  clearb clear hi hi sg13_lv_pmos w=0.5u l=0.13u    $ drives only xholdreset
xclearn  clearb clear lo lo sg13_lv_nmos w=0.5u l=0.13u    $ same as xclearp
xholdset   setg   clear  lo lo sg13_lv_nmos w=2u l=0.13u   $ overrules the keeper's 100 kohm with margin
xholdreset resetg clearb hi hi sg13_lv_pmos w=2u l=0.13u   $ same as xholdset

.ends level_converter
