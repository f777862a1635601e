gatestress extracted case, a Magic netlist on resistor stand-ins

* ======================================================================
* gatestress_extracted.sp  Inner nets of an extracted cell
* ======================================================================

.include gatestress_standins.inc
.include gatestress_magic.spice

* a_120_340# follows vdd through the rppd stand-in, so X1 holds vdd from
* gate to drain and X0 vdd less 0.2 V.
vdd   vdd   0    dc 3.3 pwl(0 0 10u 3.6)
vin   in    0    dc 0.2
vout  out   0    dc 0
xbuf  vdd   0    in   out  buffer

.control
set num_threads=1
op
write gatestress_extracted.raw all
set appendwrite
tran 100n 20u
write gatestress_extracted.raw all
.endc
.end
