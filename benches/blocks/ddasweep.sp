ddasweep
* ======================================================================
* ddasweep.sp  Open DDA control current over Vod and Verr
* ======================================================================

.param mode=0 vdd=3.3 vddd=1.2
.param vcm=1.8
.param itail=2u
* sink of dda_loop plus its 2 Mohm load at 1.8 V
.param icorr={6u + 10u*mode}

* corner and overrides after the defaults, so that they win
.include corner.spice
.include cells/dda.spice
.csparam icorr={icorr}
.csparam mode={mode}
.csparam vdd={vdd}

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
verr    OC    VCM   0
vod     VD    0     0
eop     OUTP  OC    VD   0     0.5
eon     OUTN  OC    VD   0    -0.5

* DR is held at its closed-loop value and i(vdr), the current that the
* cell pushes out of DR into this source, is recorded. Voc above VCM
* makes it rise, which in the closed loop lifts DR and lowers the
* correction current. The source reaches the cell's internal node by its
* flattened name, so the instance must stay x1.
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
meas dc vdo_v find v(x1.do) when icp=0
echo "vdr_v = $&vdr_v"
echo "vdo_v = $&vdo_v"
alter vdr dc = $&vdr_v

* Vod sweep nested in five Verr steps
dc vod -1.2 1.2 20m verr -40m 40m 20m
let vod_v = v(vd)
let verr_v = v(oc) - v(vcm)
let idr_a = i(vdr)
let sweep_points = length(idr_a)
echo "sweep_points = $&sweep_points"

* Vod is the first column and the only scale, so wrdata writes exactly
* the three named columns under one header line.
setscale vod_v
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ddasweep.txt verr_v idr_a
.endc

.end
