* ==============================================================================
* inverter.spice  Stacked inverter of the hierarchy case
* ==============================================================================

.include sizes.spice

.subckt inverter in out vdd vss wp = {wp_inv}
XMP   out  in  vdd  vdd  sg13_lv_pmos  w={wp}        l=0.13u   $ sized in sizes.spice
XMN   out  in  n1   vss  sg13_lv_nmos  w={wn_stack}  l=0.13u   $ upper device of the stack
XMN2  n1   in  vss  vss  sg13_lv_nmos  w={wn_stack}  l=0.13u   ; lower device of the stack
.ends
