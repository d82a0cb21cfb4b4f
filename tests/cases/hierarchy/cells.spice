* ==============================================================================
* cells.spice  Core of the hierarchy case
* ==============================================================================

.include parts/inverter.spice

.subckt CORE a y vdd vss params: wn=2u
Xstage  a    mid  vdd  vss  inverter
XM1     y    mid  vss  vss  sg13_lv_nmos  w={wn}  l=0.13u  ng=2   $ two fingers, twice XM0
XR1     mid  vss  vss  rppd  w=0.5u  l=20u                       $ about 10 kohm bleed on mid
C1      y    vss  10f                                            $ output load
.ends CORE
