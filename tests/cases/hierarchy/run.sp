Two-level inverter case for the netlist flattener, the stress tests run it with ngspice into a temporary folder
* ==============================================================================
* run.sp  Hierarchy case for the netlist flattener
* ==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include cells.spice

* Supplies and stimulus
VDDL  vddl  0    1.2
VIN   in    gnd  PWL(0 0 0.5n 0 0.6n 1.2 1.5n 1.2 1.6n 0)

* Device under test
XDUT  in  out  vddl  0  core  wn=1u       $ core with its default stack
XM0   out in   gnd   0                    ; output pull-down at top
+     sg13_lv_nmos w=0.5u l=0.13u ng=1    $ weak, so the core's XM1 wins

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
tran 10p 2n
set filetype=binary
write hierarchy.raw v(in) v(out) v(vddl) v(xdut.mid) v(xdut.xstage.n1)
.endc

.end
