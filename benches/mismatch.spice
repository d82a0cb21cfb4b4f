* Mismatch bench: the ramp, a data burst and a hold, one mismatch sample a run
* ==============================================================================
* mismatch.spice  Stress of one mismatch sample
* ==============================================================================
.include ramp.spice
.param tracking=0
