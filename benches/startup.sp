lardiff power-up from a 10 us supply ramp

* ======================================================================
* startup.sp  Power-up settling and settled supply current
* ======================================================================

.include benches/harness.spice
.param vstart=0
.csparam ramp={ramp}
.csparam mode={mode}
.include cells/lardiff.spice
.include cells/core.spice

xdut   vdd 0 vddd inp inn outp outn vcm iref mode lardiff

* ----------------------------------------------------------------------
* Settling time and current
* ----------------------------------------------------------------------
* Settled means Voc within 10 mV of VCM, Vod within 10 mV of its final
* value and the supply current in the selected mode's range. The last
* sample outside any of them sets the settling time, so a part that never
* settles, or powers up in the wrong mode, reports the whole 100 us window.
.control
save i(vdd) v(outp) v(outn) v(vcm) v(mode)
tran 20n 110u
let vod = v(outp) - v(outn)
meas tran vod_final avg vod from=100u to=110u
let voc_error = abs((v(outp) + v(outn))/2 - v(vcm))
let vod_error = abs(vod - vod_final)
let idd_now = -i(vdd)*1e6
if mode > 0.5
  let idd_low = 200
  let idd_high = 1200
else
  let idd_low = 20
  let idd_high = 150
end
let outside = (voc_error gt 0.01) | (vod_error gt 0.01) | (idd_now lt idd_low) | (idd_now gt idd_high)
let last = vecmax(time*outside)
let settle_us = (last - ramp)*1e6
if settle_us < 0
  let settle_us = 0
end
meas tran idd avg i(vdd) from=100u to=110u
let idd_ua = -idd*1e6
print settle_us
print idd_ua

* MODE's level, where the ramp left it and at its highest
meas tran mode_end avg v(mode) from=100u to=110u
let mode_mv = mode_end*1000
let mode_peak_mv = vecmax(v(mode))*1000
print mode_mv
print mode_peak_mv
.endc
.end
