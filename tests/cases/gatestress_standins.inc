* ======================================================================
* gatestress_standins.inc  Resistor stand-ins with the kit's MOS pins
* ======================================================================

* Plain ngspice runs these without the kit. The reader takes them for MOS
* devices by their names, as it does the kit's own subcircuits.
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1
rgs g s 1meg
rgd g d 1meg
rgb g b 1meg
.ends sg13_hv_nmos

.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
rgs g s 1meg
rgd g d 1meg
rgb g b 1meg
.ends sg13_hv_pmos
