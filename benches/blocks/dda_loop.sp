dda_loop
* ======================================================================
* dda_loop.sp  Closed output CM loop with a stand-in output stage
* ======================================================================

.param mode=0 vdd=3.3 vddd=1.2
.param vcm=1.8
.param itail=2u
.param demand={5u + 10u*mode}
.param fsig=100k
.param vodpk=0.8
.param gdrive=1m

* corner and overrides after the defaults, so that they win
.include corner.spice
.include cells/dda.spice
.csparam fsig={fsig}
.csparam mode={mode}
.csparam vdd={vdd}

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------
vsup    VDD   0     {vdd}
vgnd    VSS   0     0
ibnf    VDD   VBNF  {itail}
xbnf    VBNF  VBNF  VSS  VSS  sg13_hv_nmos  w=4u l=10u ng=1
vref    VCMS  0     {vcm}  ac 1
rvcm    VCMS  VCM   1k

* ----------------------------------------------------------------------
* Output stage stand-in
* ----------------------------------------------------------------------
isinkp  OUTP  VSS   {demand}
rloadp  OUTP  VSS   2meg
cloadp  OUTP  VSS   4p
isinkn  OUTN  VSS   {demand}
rloadn  OUTN  VSS   2meg
cloadn  OUTN  VSS   4p

* Differential drive. The two currents are equal and opposite, so Vod
* is servoed to the target sine without any common-mode injection.
vtarget TGT   0     0  sin(0 {vodpk} {fsig})
evod    VODM  0     OUTP  OUTN  1
gdrvp   VSS   OUTP  TGT   VODM  {gdrive}
gdrvn   OUTN  VSS   TGT   VODM  {gdrive}

x1      VDD   VSS   OUTP  OUTN  OUTP  OUTN  VCM  VBNF  dda

.control
set num_threads=1
option method=gear reltol=1e-4
echo "resolved mode=$&mode vdd=$&vdd"

* ----------------------------------------------------------------------
* DC error
* ----------------------------------------------------------------------
op
let voc_dc_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
let voc_err_mv = abs(voc_dc_mv)
let vdr_v = v(x1.dr)
echo "voc_dc_mv = $&voc_dc_mv"
echo "voc_err_mv = $&voc_err_mv"
echo "vdr_v = $&vdr_v"

* ----------------------------------------------------------------------
* CM loop gain
* ----------------------------------------------------------------------
* VCM enters the DDA with the same transconductance as Voc, so the
* closed-loop response H = Voc/VCM gives the loop gain broken at the
* DDA's sense input as T = H/(1 - H).
ac dec 40 1k 100meg
let hcm = ((v(outp) + v(outn))/2)/v(vcm)
let tcm = hcm/(1 - hcm)
let tmag = mag(tcm)
let tph = 180/pi*cph(tcm)
meas ac fc_cm when tmag=1 fall=1
meas ac ph_fc find tph at=fc_cm
meas ac t_dc find tmag at=1k
let fc_cm_mhz = fc_cm/1e6
let pm_cm_deg = 180 + ph_fc
let t_dc_db = 20*log10(t_dc)
echo "fc_cm_mhz = $&fc_cm_mhz"
echo "pm_cm_deg = $&pm_cm_deg"
echo "t_dc_db = $&t_dc_db"

* ----------------------------------------------------------------------
* Voc tones
* ----------------------------------------------------------------------
* One period settles, then a DFT over exactly two periods.
tran 5n 30u 0 5n
let tcyc = 1/fsig
let voc = (v(outp) + v(outn))/2 - v(vcm)
let w1 = 2*pi*fsig*time
let c1 = voc*cos(w1)
let s1 = voc*sin(w1)
let c2 = voc*cos(2*w1)
let s2 = voc*sin(2*w1)
meas tran ic1 integ c1 from=10u to=30u
meas tran is1 integ s1 from=10u to=30u
meas tran ic2 integ c2 from=10u to=30u
meas tran is2 integ s2 from=10u to=30u
meas tran ivoc integ voc from=10u to=30u
meas tran vodmax max v(vodm) from=10u to=30u
let voc_f_mv = 1e3*sqrt(ic1^2 + is1^2)*2/20u
let voc_2f_mv = 1e3*sqrt(ic2^2 + is2^2)*2/20u
let voc_mean_mv = 1e3*ivoc/20u
echo "voc_f_mv = $&voc_f_mv"
echo "voc_2f_mv = $&voc_2f_mv"
echo "voc_mean_mv = $&voc_mean_mv"
echo "vod_pk_v = $&vodmax"
.endc

.end
