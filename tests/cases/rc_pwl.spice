RC low-pass from a PWL step, the raw file reader tests run it with ngspice into a temporary folder
* ==============================================================================
* rc_pwl.spice  Source of the raw file reader cases
* ==============================================================================

V1  in   0    PWL(0 0 1n 0 1.1n 1)
R1  in   out  1k                    $ 1 ns time constant with C1
C1  out  0    1p                    $ 1 ns time constant with R1

.control
set num_threads=1
tran 50p 6n
set filetype=binary
write rc_pwl.raw v(out) i(v1)
set filetype=ascii
write rc_pwl_ascii.raw v(out) i(v1)
.endc

.end
