gatestress known case, fixed node voltages around resistor stand-ins

* ======================================================================
* gatestress_known.sp  Known gate voltages for the stress reader tests
* ======================================================================

.include gatestress_standins.inc

* ----------------------------------------------------------------------
* Two levels of hierarchy
* ----------------------------------------------------------------------
.subckt inverter in out vdd vss
xp out in vdd vdd sg13_hv_pmos w=1u l=0.5u
xn out in vss vss sg13_hv_nmos w=0.5u
+ l=0.5u ng=1
.ends inverter

.subckt chain vdd vss a
vmid  mid   vss  1.25
vb    b     vss  2.0
xinv1 a     mid  vdd vss inverter
xinv2 mid   b    vdd vss inverter $ second stage
xgd   vss   vdd  a   mid sg13_hv_nmos w = 1u l = 1u
xgb   a     mid  mid vdd sg13_hv_pmos
.ends chain

* ----------------------------------------------------------------------
* Top level
* ----------------------------------------------------------------------
vdd   vdd   0    3.6
va    a     0    0.5
xtop  vdd   0    a    chain
xlone a     vdd  0    vdd sg13_hv_pmos

.control
set num_threads=1
op
write gatestress_known.raw all
.endc
.end
