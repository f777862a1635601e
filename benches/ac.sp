lardiff closed-loop response from the source to Vod

* ======================================================================
* ac.sp  Closed-loop small-signal bandwidth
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

vip    vips   0     dc {vcmv} ac 0.5
vin    vins   0     dc {vcmv} ac 0.5 180
rip    vips   inp   100
rin    vins   inn   100
xcl1   outp   0     cap_cmim w=36.5u l=36.5u
xcl2   outn   0     cap_cmim w=36.5u l=36.5u

xdut   vdd 0 vddd inp inn outp outn vcm iref mode lardiff

.control
ac dec 50 1k 1g
let gain = vdb(outp, outn)
meas ac gain_lf_db find gain at=1k
let edge = gain_lf_db - 3
meas ac bw when gain=edge fall=1
let bw_mhz = bw/1e6
print gain_lf_db
print bw_mhz
.endc
.end
