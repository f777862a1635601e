* ======================================================================
* gatestress_standins.inc  Resistor stand-ins with the kit's device pins
* ======================================================================

* Plain ngspice runs these without the kit. The reader takes them for MOS
* devices by their names, as it does the kit's own subcircuits. Magic's
* parameters are declared so that an extracted netlist runs on them too.
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 ad=0 pd=0 as=0 ps=0 pre_layout=1
rgs g s 1meg
rgd g d 1meg
rgb g b 1meg
.ends sg13_hv_nmos

.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 ad=0 pd=0 as=0 ps=0 pre_layout=1
rgs g s 1meg
rgd g d 1meg
rgb g b 1meg
.ends sg13_hv_pmos

* A near short, so that the nets on either end are known.
.subckt rppd 1 2 bn w=1u l=1u
rbody 1 2 1
.ends rppd
