lardiff MODE toggled during the 1.6 Vpp tone

* ======================================================================
* toggle.sp  Recovery after MODE toggles during the tone
* ======================================================================

.param mode=1 vdd=3.3 vddd=1.2
.param f0=100k vcmv=1.8 amp=0.2 ttoggle=20u
.csparam ttoggle={ttoggle}
.csparam vcmv={vcmv}
.include cells/lardiff.spice
.include cells/core.spice

* ----------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------
* MODE starts at {mode} and takes the other value at ttoggle, 10 ns edge
vdd    vdd    0     {vdd}
vddd   vddd   0     {vddd}
virefs irefs  0     3.3
iref   irefs  iref  10u
vcms   vcms   0     {vcmv}
rcm    vcms   vcm   1k
vmode  modes  0     pwl(0 {mode*vddd} {ttoggle} {mode*vddd} {ttoggle+10n} {(1-mode)*vddd})
rmode  modes  mode  100

* ----------------------------------------------------------------------
* Input drive and load as in the tone bench
* ----------------------------------------------------------------------
vip    vips   0     sin({vcmv} {amp} {f0} 0 0 0)
vin    vins   0     sin({vcmv} {amp} {f0} 0 0 180)
rip    vips   inp   100
rin    vins   inn   100
xcl1   outp   0     cap_cmim w=36.5u l=36.5u
xcl2   outn   0     cap_cmim w=36.5u l=36.5u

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
