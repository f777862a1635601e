lardiff MODE toggled during the 1.6 Vpp tone

* ======================================================================
* toggle.sp  Recovery after MODE toggles during the tone
* ======================================================================

.include benches/harness.spice
.param amp=0.2 toggle=1 ttoggle=20u
.csparam ttoggle={ttoggle}
.csparam vcmv={vcmv}
.include cells/lardiff.spice
.include cells/core.spice

xdut   vdd 0 vddd inp inn outp outn vcm iref mode lardiff

* ----------------------------------------------------------------------
* Recovery time
* ----------------------------------------------------------------------
* The tone two periods later is the steady reference, so Vod is compared
* sample by sample with itself 20 us on. Recovered means Voc within 10 mV
* of VCM and Vod within 1 % of the steady tone's peak. A part that never
* recovers reports the whole 20 us window.
.control
save v(outp) v(outn)

* The default 1 pA current tolerance let the step at the MODE edge collapse
* at ff, -40 C in fast mode, depending only on the order of the extracted
* capacitors, so it is tightened tenfold. The MODE comparator's flip
* moves nodes of a few fF quickly, and with the default 10 fC charge
* tolerance the step collapsed at ff, -40 C from slow mode, so that is
* tightened a hundredfold.
option abstol=1e-13 chgtol=1e-16
tran 10n 60u 0 10n
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn))/2
let step = time[1] - time[0]
let shift = floor(20u/step + 0.5)
let first = floor(ttoggle/step + 0.5)
let count = shift
let now = vod[first, first + count - 1]
let later = vod[first + shift, first + shift + count - 1]
let ocm = voc[first, first + count - 1]
let peak = vecmax(abs(vod[first + shift, length(vod) - 1]))
let when = time[first, first + count - 1] - ttoggle
let outside = (abs(now - later) gt 0.01*peak) | (abs(ocm - vcmv) gt 0.01)
let recovery_us = vecmax(when*outside)*1e6 + step*1e6
let voc_step_mv = vecmax(abs(ocm - vcmv))*1000
print recovery_us
print voc_step_mv
.endc
.end
