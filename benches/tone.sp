lardiff tone bench, 1.6 Vpp differential at 100 kHz into 2 pF a side

* ======================================================================
* tone.sp  Large-signal tone record for the harmonic measurement
* ======================================================================

.param mode=1 vdd=3.3 vddd=1.2
.param f0=100k vcmv=1.8 amp=0.2
.param vicm={vcmv}
.include cells/lardiff.spice
.include cells/core.spice

* ----------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------
vdd    vdd    0     {vdd}
vddd   vddd   0     {vddd}
virefs irefs  0     3.3
iref   irefs  iref  10u
vcms   vcms   0     {vcmv}
rcm    vcms   vcm   1k
vmode  modes  0     {mode*vddd}
rmode  modes  mode  100

* ----------------------------------------------------------------------
* Input drive and load
* ----------------------------------------------------------------------
* 0.4 V peak differential in, for 0.8 V peak differential out, around an
* input common mode vicm that is VCM unless a run sets it
vip    vips   0     sin({vicm} {amp} {f0} 0 0 0)
vin    vins   0     sin({vicm} {amp} {f0} 0 0 180)
rip    vips   inp   100
rin    vins   inn   100
xcl1   outp   0     cap_cmim w=36.5u l=36.5u
xcl2   outn   0     cap_cmim w=36.5u l=36.5u

xdut   vdd 0 vddd inp inn outp outn vcm iref mode lardiff

* ----------------------------------------------------------------------
* One period to settle, three to analyse
* ----------------------------------------------------------------------
.control
save v(outp) v(outn) v(inp) v(inn)
tran 10n 40u 0 10n
linearize v(outp) v(outn) v(inp) v(inn)
write tone.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
