lardiff output common-mode error at the operating point

* ======================================================================
* dc.sp  DC output common-mode error
* ======================================================================

.include benches/harness.spice
.include cells/lardiff.spice
.include cells/core.spice

xdut   vdd 0 vddd inp inn outp outn vcm iref mode lardiff

.control
op
let voc_err_mv = abs((v(outp) + v(outn))/2 - v(vcm))*1000
let vod_mv = (v(outp) - v(outn))*1000
print voc_err_mv
print vod_mv
.endc
.end
