ddatone
* ======================================================================
* ddatone.sp  Open DDA control current under a differential tone
* ======================================================================

.param mode=0 vdd=3.3 vddd=1.2
.param vcm=1.8
.param itail=2u
* sink of dda_loop plus its 2 Mohm load at 1.8 V
.param icorr={6u + 10u*mode}
* rated swing, peak differential
.param vpeak=0.8

* corner and overrides after the defaults, so that they win
.include corner.spice
.include cells/dda.spice
.csparam icorr={icorr}
.csparam mode={mode}
.csparam vdd={vdd}
.csparam vpeak={vpeak}

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------
vsup    VDD   0     {vdd}
vgnd    VSS   0     0
ibnf    VDD   VBNF  {itail}
xbnf    VBNF  VBNF  VSS  VSS  sg13_hv_nmos  w=4u l=10u ng=1

* ----------------------------------------------------------------------
* Output drive
* ----------------------------------------------------------------------
vref    VCM   0     {vcm}
vod     VD    0     dc 0 sin(0 {vpeak} 30k 0 0 0)
eop     OUTP  VCM   VD   0     0.5
eon     OUTN  VCM   VD   0    -0.5

* DR is held at its closed-loop value, as in ddasweep.sp, and i(vdr) is
* the current out of DR. The instance must stay x1.
vdr     x1.dr 0     2.0

x1      VDD   VSS   OUTP  OUTN  OUTP  OUTN  VCM  VBNF  dda

.control
set num_threads=1
option method=gear reltol=1e-4
echo "resolved mode=$&mode vdd=$&vdd"

* closed-loop DR voltage for the correction demand
dc vdr 0.8 3.3 0.005
let icp = i(eop) - icorr
meas dc vdr_v find v(x1.dr) when icp=0
echo "vdr_v = $&vdr_v"
alter vdr dc = $&vdr_v

* The 2f current is a few nA on some uA, so the tolerances are tight.
* One period settles and two are kept, on a grid of 1000 points a period.
* The tones are 30 and 300 kHz, off the model bench's judged tones of 50,
* 100 and 200 kHz and their products at 2f, so the charge that the model
* takes is not fitted where it is judged. Neither step is a round number,
* so each is written to 12 digits.
option reltol=1e-7 abstol=1e-16 vntol=1e-10
set wr_singlescale
set wr_vecnames
option numdgt=12

tran 33.3333333333n 100u 0 33.3333333333n
linearize v(vd) i(vdr)
let vod_v = v(vd)
let idr_a = i(vdr)
wrdata ddatone_30k.txt vod_v idr_a

alter @vod[sin] = [ 0 $&vpeak 300k 0 0 0 ]
tran 3.33333333333n 10u 0 3.33333333333n
linearize v(vd) i(vdr)
let vod_v = v(vd)
let idr_a = i(vdr)
wrdata ddatone_300k.txt vod_v idr_a
.endc

.end
