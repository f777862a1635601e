lardiff power-up from a 10 us supply ramp

* ======================================================================
* startup.sp  Power-up settling and settled supply current
* ======================================================================

.param mode=1 vdd=3.3 vddd=1.2
.param vcmv=1.8 ramp=10u
.csparam ramp={ramp}
.csparam mode={mode}
.include cells/lardiff.spice
.include cells/core.spice

* ----------------------------------------------------------------------
* Supplies ramp together, references are present from the start
* ----------------------------------------------------------------------
vdd    vdd    0     pwl(0 0 {ramp} {vdd})
vddd   vddd   0     pwl(0 0 {ramp} {vddd})
virefs irefs  0     3.3
iref   irefs  iref  10u
vcms   vcms   0     {vcmv}
rcm    vcms   vcm   1k
* MODE driver powered from VDDD. With VDDD at 0 the driver is absent and
* MODE keeps only its pin capacitance and a 1 Gohm leakage path to the
* dead supply. A junction diode in that path stopped the operating point
* at ff, -40 C, so the leakage is drawn as a resistor.
vmode  modes  0     pwl(0 0 {ramp} {mode*vddd})
rmode  modes  mode  {vddd > 0 ? 100 : 1e12}
cmode  mode   0     2p
rleak  mode   vddd  1e9

vip    vips   0     {vcmv}
vin    vins   0     {vcmv}
rip    vips   inp   100
rin    vins   inn   100
xcl1   outp   0     cap_cmim w=36.5u l=36.5u
xcl2   outn   0     cap_cmim w=36.5u l=36.5u

xdut   vdd 0 vddd inp inn outp outn vcm iref mode lardiff

* ----------------------------------------------------------------------
* Settling time and current
* ----------------------------------------------------------------------
* Settled means Voc within 10 mV of VCM, Vod within 10 mV of its final
* value and the supply current in the selected mode's range. The last
* sample outside any of them sets the settling time, so a part that never
* settles, or powers up in the wrong mode, reports the whole 100 us window.
.control
save i(vdd) v(outp) v(outn) v(vcm)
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
.endc
.end
