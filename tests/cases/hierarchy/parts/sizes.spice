* ==============================================================================
* sizes.spice  Device sizes of the hierarchy case
* ==============================================================================

.param wn_stack = 1u    $ stack devices at the core's default width
.param wp_inv   = 2u    $ twice the NMOS width for PMOS mobility
