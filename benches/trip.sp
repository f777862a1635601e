lardiff MODE trip points from a slow ramp through both thresholds

* ======================================================================
* trip.sp  MODE trip points, hysteresis and the rail's dip
* ======================================================================

.include benches/harness.spice
.param mode=0 tramp=100u
.csparam vddd={vddd}
.csparam tramp={tramp}

* ----------------------------------------------------------------------
* Control and bias blocks
* ----------------------------------------------------------------------
* NRAIL, the switch lines and everything that loads them are in these
* two blocks, so the core is left out. The bias lines carry the wire
* loads of the top cell, and the harness's outputs are tied to VCM.
xctrl  vdd 0 vddd mode pgfix pvtop vbnf nrail mode_nf mode_ns ctrl
xbias  vdd 0 iref pgfix pvtop nrail mode_nf mode_ns vbn vbnc vbp vbnf vbns vref1 bias
xw1    vbn   0   cparasitic c=40f
xw2    vbp   vdd cparasitic c=40f
xw3    vbnf  0   cparasitic c=40f
xw4    vref1 0   cparasitic c=20f
xw7    vbnc  0   cparasitic c=40f
xw8    vbns  0   cparasitic c=40f
rtp    outp  vcm 1e9
rtn    outn  vcm 1e9

* ----------------------------------------------------------------------
* Ramp up and down over tramp each
* ----------------------------------------------------------------------
* A trip is the MODE voltage where MODE_NF crosses half of NRAIL. The
* rail's dip is its settled level before the ramp less its least value
* during it. A part that never trips has no crossing, and its failed
* measure voids the run.
.control
save v(mode) v(mode_nf) v(nrail)
let tstart = 10u
let ttop = tstart + tramp
let tend = ttop + tramp
let tstop = tend + 10u
let step = tramp/2000
alter @vmode[pwl] = [ 0 0 $&tstart 0 $&ttop $&vddd $&tend 0 ]

* The comparator's flip moves nodes of a few fF quickly, and with the
* default 10 fC charge tolerance the step collapsed there in one sample
* of 20 at ss, -40 C, so it is tightened a hundredfold.
option chgtol=1e-16
tran $&step $&tstop 0 $&step

let rail = v(nrail)
let over = v(mode_nf) - rail/2
meas tran vrise find v(mode) when over=0 rise=1
meas tran vfall find v(mode) when over=0 fall=1
meas tran rail_start avg v(nrail) from=5u to=$&tstart
meas tran rail_least min v(nrail) from=$&tstart to=$&tend
let rise_frac = vrise/vddd
let fall_frac = vfall/vddd
let hyst_mv = (vrise - vfall)*1000
let nrail_v = rail_start
let nrail_least_v = rail_least
let nrail_dip_v = rail_start - rail_least
print rise_frac
print fall_frac
print hyst_mv
print nrail_v
print nrail_least_v
print nrail_dip_v
.endc
.end
