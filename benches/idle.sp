lardiff supply current from a settled transient

* ======================================================================
* idle.sp  VDD supply current
* ======================================================================

.param mode=1 vdd=3.3 vddd=1.2
.param vcmv=1.8
.include cells/lardiff.spice
.include cells/core.spice

vdd    vdd    0     {vdd}
vddd   vddd   0     {vddd}
virefs irefs  0     3.3
iref   irefs  iref  10u
vcms   vcms   0     {vcmv}
rcm    vcms   vcm   1k
vmode  modes  0     {mode*vddd}
rmode  modes  mode  100

vip    vips   0     {vcmv}
vin    vins   0     {vcmv}
rip    vips   inp   100
rin    vins   inn   100
xcl1   outp   0     cap_cmim w=36.5u l=36.5u
xcl2   outn   0     cap_cmim w=36.5u l=36.5u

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
