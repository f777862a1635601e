lardiff loop gains of the differential, output common-mode and first-stage common-mode loops

* ======================================================================
* stb.sp  Double-injection loop gain of the three loops
* ======================================================================

.include benches/harness.spice
.include cells/lardiff.spice
.include cells/core.spice

* ----------------------------------------------------------------------
* The top cell with its loops brought out
* ----------------------------------------------------------------------
* Each loop is opened by a 0 V source in series and a 0 A source in shunt,
* which leave the operating point and every load in place. The core's
* outputs are yp and yn, its DDA sense pins senp and senn, and its
* first-stage CMFB drives loadg into the load gates at lgo.
xdut   vdd 0 vddd inp inn outp outn vcm iref mode yp yn sump sumn sump sumn senp senn loadg lgo lardiff_loops

* differential loop, opened at the OTA outputs
vdmp   yp    outp   dc 0 ac 0
vdmn   yn    outn   dc 0 ac 0
idmp   0     outp   dc 0 ac 0
idmn   0     outn   dc 0 ac 0
* output common-mode loop, opened at the DDA sense inputs
vcmp   outp  senp   dc 0 ac 0
vcmn   outn  senn   dc 0 ac 0
icmp   0     senp   dc 0 ac 0
icmn   0     senn   dc 0 ac 0
* first-stage common-mode loop, opened between the CMFB output and the
* load gates
vc1    loadg lgo    dc 0 ac 0
ic1    0     lgo    dc 0 ac 0

* ----------------------------------------------------------------------
* Loop gain, phase margin
* ----------------------------------------------------------------------
* Middlebrook's double injection: Tv from the voltage run, Ti from the
* current run, T = (Tv Ti - 1)/(Tv + Ti + 2). The probe sources point along
* the loop, so x is the node fed by the source and y its driven side.
* Each voltage run's plot is named when it is made, so that added analyses
* cannot shift the plot numbering.
.control
save all

* differential: +1 and -1
alter vdmp acmag=1
alter vdmn acmag=-1
ac dec 40 1k 1g
set vplot = $curplot
let vx = (v(outp) - v(outn))/2
let vy = (v(yp) - v(yn))/2
let tv = -vy/vx
alter vdmp acmag=0
alter vdmn acmag=0
alter idmp acmag=1
alter idmn acmag=-1
ac dec 40 1k 1g
let iy = -(i(vdmp) - i(vdmn))/2
let ti = iy/(1 - iy)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_dm when tdb=0 fall=1
meas ac ph_dm find tph when tdb=0 fall=1
let pm_dm_deg = 180 + ph_dm
let ugf_dm_mhz = ugf_dm/1e6
print pm_dm_deg
print ugf_dm_mhz
alter idmp acmag=0
alter idmn acmag=0

* output common mode: +1 and +1
alter vcmp acmag=1
alter vcmn acmag=1
ac dec 40 1k 1g
set vplot = $curplot
let vx = (v(senp) + v(senn))/2
let vy = (v(outp) + v(outn))/2
let tv = -vy/vx
alter vcmp acmag=0
alter vcmn acmag=0
alter icmp acmag=1
alter icmn acmag=1
ac dec 40 1k 1g
let iy = -(i(vcmp) + i(vcmn))/2
let ti = iy/(1 - iy)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_cm when tdb=0 fall=1
meas ac ph_cm find tph when tdb=0 fall=1
let pm_cm_deg = 180 + ph_cm
let ugf_cm_mhz = ugf_cm/1e6
print pm_cm_deg
print ugf_cm_mhz
alter icmp acmag=0
alter icmn acmag=0

* first-stage common mode, one injection point
alter vc1 acmag=1
ac dec 40 1k 1g
set vplot = $curplot
let tv = -v(loadg)/v(lgo)
alter vc1 acmag=0
alter ic1 acmag=1
ac dec 40 1k 1g
let iy = -i(vc1)
let ti = iy/(1 - iy)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_cm1 when tdb=0 fall=1
meas ac ph_cm1 find tph when tdb=0 fall=1
let pm_cm1_deg = 180 + ph_cm1
let ugf_cm1_mhz = ugf_cm1/1e6
print pm_cm1_deg
print ugf_cm1_mhz

.endc
.end
