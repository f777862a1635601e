gatestress known case, node voltages from sources around resistor stand-ins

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
* The operating points take the DC values, and hold rises from 1 V to
* 3.5 V for the second. In the transient vdd ramps to 3.6 V by 10 us,
* kick peaks at 3.45 V during the ramp and settles at 1 V, and dip falls
* 2.9 V below vdd for 10 ns at 30 us.
vdd   vdd   0    dc 3.3 pwl(0 0 10u 3.6)
va    a     0    dc 0.5 pwl(0 0 10u 0.5)
vkick kick  0    dc 3.4 pwl(0 0 4u 3.45 6u 1.0)
vdip  dip   0    dc 3.3 pwl(0 0 10u 3.6 30u 3.6 30.01u 0.7 30.02u 3.6)
vhold hold  0    dc 1.0 pwl(0 1.0 40u 1.0)
xtop  vdd   0    a    chain
xlone a     vdd  0    vdd sg13_hv_pmos
xkick 0     kick 0    0   sg13_hv_nmos
xdip  vdd   dip  vdd  vdd sg13_hv_pmos
xhold 0     hold 0    0   sg13_hv_nmos

.control
set num_threads=1
op
write gatestress_known.raw all
set appendwrite
alter vhold dc = 3.5
op
write gatestress_known.raw all
tran 100n 40u
write gatestress_known.raw all
.endc
.end
