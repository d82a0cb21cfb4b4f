* ==============================================================================
* dc_keeper.spice  Resistive DC path to a converter's set and reset gates
* ==============================================================================
* Each gate settles to k*src + (1-k)*ref, k = Rb/(Ra+Rb), with a time constant
* of about 4 to 5 ns against the coupling capacitor and gate. The converter's
* kick ratio is matched to k, so the gate waveform does not depend on the bit
* history. The body of each resistor goes to ref because the cell has no
* substrate pin. The rppd model's resistance moves by under 2 ppm between a
* body at -2 V and at 3.6 V, so the choice only places parasitic capacitance.
*
* Lengths as used (w = 0.5u, 260 ohm/sq):
*   mid and high  source_length=190u reference_length=127u  k = 0.40
*   low           source_length=110u reference_length=190u  k = 0.63

.subckt dc_keeper srcp srcn setg resetg ref source_length=190u reference_length=127u

* source to gate (Ra)
xsourcep    srcp setg   ref rppd w=0.5u l={source_length} b=0     $ 380 squares, about 100 kohm, at the default
xsourcen    srcn resetg ref rppd w=0.5u l={source_length} b=0     $ same as xsourcep

* reference to gate (Rb)
xreferencep ref  setg   ref rppd w=0.5u l={reference_length} b=0  $ sets k with xsourcep
xreferencen ref  resetg ref rppd w=0.5u l={reference_length} b=0  $ same as xreferencep

.ends dc_keeper
