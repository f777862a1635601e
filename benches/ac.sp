lardiff closed-loop response from the source to Vod

* ======================================================================
* ac.sp  Closed-loop small-signal bandwidth
* ======================================================================

.include benches/harness.spice
.param acin=1
.include cells/lardiff.spice
.include cells/core.spice

xdut   vdd 0 vddd inp inn outp outn vcm iref mode lardiff

.control
ac dec 50 1k 1g
let gain = vdb(outp, outn)
meas ac gain_lf_db find gain at=1k
let edge = gain_lf_db - 3
meas ac bw when gain=edge fall=1
let bw_mhz = bw/1e6
wrdata ac_response.txt gain
print gain_lf_db
print bw_mhz
.endc
.end
