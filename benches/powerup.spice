* Power-up bench: rails ramp in 1 us in one tracking case, data across the release
* ==============================================================================
* powerup.spice  Stress through the ramp and in the settled state
* ==============================================================================
.include ramp.spice
.param tracking=1
