lardiff supply current from a settled transient

* ======================================================================
* idle.sp  VDD supply current
* ======================================================================

.include benches/harness.spice
.include cells/lardiff.spice
.include cells/core.spice

xdut   vdd 0 vddd inp inn outp outn vcm iref mode lardiff

* An operating point alone can hide a metastable level shifter, so the current
* is averaged over the second half of a transient.
.control
save i(vdd) v(outp) v(outn)
tran 20n 40u
meas tran idd avg i(vdd) from=20u to=40u
let idd_ua = -idd*1e6
print idd_ua
.endc
.end
