lardiff gate stress bench, every MOS gate at the operating point

* ======================================================================
* gatestress.sp  Gate-to-terminal voltages at the operating point
* ======================================================================

.include benches/harness.spice
.include cells/lardiff.spice
.include cells/core.spice

xdut   vdd 0 vddd inp inn outp outn vcm iref mode lardiff

* Every node is written because the device list comes from the netlist
* after the run (python3 -m lardiff.gatestress).
.control
op
write gatestress.raw all
.endc
.end
