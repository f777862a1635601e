dda_open
* ======================================================================
* dda_open.sp  Open DDA transfer and Vod^2 sweeps
* ======================================================================

.param mode=0 vdd=3.3 vddd=1.2
.param vcm=1.8
.param itail=2u
* sink of dda_loop plus its 2 Mohm load at 1.8 V
.param icorr={6u + 10u*mode}

* corner and overrides after the defaults, so that they win
.include corner.spice
.include cells/dda.spice
.csparam itail={itail}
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
* Verr and Vod are separate sources so that each can be swept alone.
vref    VCM   0     {vcm}
verr    OC    VCM   0
vod     VD    0     0
eop     OUTP  OC    VD   0     0.5
eon     OUTN  OC    VD   0    -0.5

* DR is held at its closed-loop value, found below, and its current read.
* The source reaches the cell's internal node by its flattened name, so
* the instance must stay x1.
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

* Verr sweep at Vod = 0
dc verr -50m 50m 1m
let idr = i(vdr)
let gdr = deriv(idr)
meas dc gm find gdr at=0
meas dc idr0 find idr at=0
let gm_us = gm*1e6
* V_lin is the Verr at which the small-signal Gm would steer every tail
let vlin_v = 4*itail/gm
let offset_mv = -1e3*idr0/gm
echo "gm_us = $&gm_us"
echo "vlin_v = $&vlin_v"
echo "offset_mv = $&offset_mv"

* Vod sweeps at Verr = 0 and +-20 mV
alter verr dc = 0
dc vod -1.2 1.2 10m
let idr = i(vdr)
meas dc ia find idr at=0
meas dc ib find idr at=0.8
meas dc ic find idr at=-0.8
let di_vod_na = 1e9*(ib - ia)
let di_vod_neg_na = 1e9*(ic - ia)
echo "di_vod_na = $&di_vod_na"
echo "di_vod_neg_na = $&di_vod_neg_na"

alter verr dc = 20m
dc vod -1.2 1.2 10m
let idr = i(vdr)
meas dc ia find idr at=0
meas dc ib find idr at=0.8
let di_vod_err20_na = 1e9*(ib - ia)
echo "di_vod_err20_na = $&di_vod_err20_na"

alter verr dc = -20m
dc vod -1.2 1.2 10m
let idr = i(vdr)
meas dc ia find idr at=0
meas dc ib find idr at=0.8
let di_vod_errm20_na = 1e9*(ib - ia)
echo "di_vod_errm20_na = $&di_vod_errm20_na"
.endc

.end
