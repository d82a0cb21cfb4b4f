* ==============================================================================
* predriver.spice  Tapered inverter chain to a final buffer
* ==============================================================================
* Seven inversions at a fan-out below two. In this kit an inverter at a fan-out
* of two still has 50 to 60 ps edges, which erode a single 100 ps bit within
* five stages, so the taper is kept shallow and the chain made longer.

.subckt predriver in out lo hi
+ wn1=1u wp1=2u wn2=1.8u wp2=3.6u wn3=3.24u wp3=6.48u wn4=5.83u wp4=11.7u
+ wn5=10.5u wp5=21u wn6=18.9u wp6=37.8u wn7=34u wp7=68u

xn1 a   in  lo lo  sg13_lv_nmos w={wn1} l=0.13u ng={max(1, floor(wn1/5e-6+0.5))}
xp1 a   in  hi hi  sg13_lv_pmos w={wp1} l=0.13u ng={max(1, floor(wp1/5e-6+0.5))}
xn2 b   a   lo lo  sg13_lv_nmos w={wn2} l=0.13u ng={max(1, floor(wn2/5e-6+0.5))}
xp2 b   a   hi hi  sg13_lv_pmos w={wp2} l=0.13u ng={max(1, floor(wp2/5e-6+0.5))}
xn3 c   b   lo lo  sg13_lv_nmos w={wn3} l=0.13u ng={max(1, floor(wn3/5e-6+0.5))}
xp3 c   b   hi hi  sg13_lv_pmos w={wp3} l=0.13u ng={max(1, floor(wp3/5e-6+0.5))}
xn4 d   c   lo lo  sg13_lv_nmos w={wn4} l=0.13u ng={max(1, floor(wn4/5e-6+0.5))}
xp4 d   c   hi hi  sg13_lv_pmos w={wp4} l=0.13u ng={max(1, floor(wp4/5e-6+0.5))}
xn5 e   d   lo lo  sg13_lv_nmos w={wn5} l=0.13u ng={max(1, floor(wn5/5e-6+0.5))}
xp5 e   d   hi hi  sg13_lv_pmos w={wp5} l=0.13u ng={max(1, floor(wp5/5e-6+0.5))}
xn6 f   e   lo lo  sg13_lv_nmos w={wn6} l=0.13u ng={max(1, floor(wn6/5e-6+0.5))}
xp6 f   e   hi hi  sg13_lv_pmos w={wp6} l=0.13u ng={max(1, floor(wp6/5e-6+0.5))}
xn7 out f   lo lo  sg13_lv_nmos w={wn7} l=0.13u ng={max(1, floor(wn7/5e-6+0.5))}
xp7 out f   hi hi  sg13_lv_pmos w={wp7} l=0.13u ng={max(1, floor(wp7/5e-6+0.5))}

.ends predriver
