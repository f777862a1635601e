lardiff gate stress at both operating points, the supply ramp and both MODE edges

* ======================================================================
* gatestress.sp  Gate-to-terminal voltages over power-up and MODE edges
* ======================================================================

.include benches/harness.spice
.param vstart=0
.param tfirst=20u tsecond=35u tstop=50u edge=1n
.csparam mode={mode}
.csparam vddd={vddd}
.csparam ramp={ramp}
.csparam tfirst={tfirst}
.csparam tsecond={tsecond}
.csparam tstop={tstop}
.csparam edge={edge}
.include cells/lardiff.spice
.include cells/core.spice

xdut   vdd 0 vddd inp inn outp outn vcm iref mode lardiff

.control
let given = mode*vddd
let other = (1 - mode)*vddd

* ----------------------------------------------------------------------
* Operating points, given mode first
* ----------------------------------------------------------------------
* Some bias nodes are held only by subthreshold currents in slow mode
* and drift for far longer than any transient here, so the operating
* point of each mode is written beside the transient.
op
write gatestress.raw all
let nrail_v = v(xdut.xloops.nrail)
print nrail_v
set appendwrite
alter @vmode[dc] = $&other
op
write gatestress.raw all
alter @vmode[dc] = $&given

* ----------------------------------------------------------------------
* Supply ramp and both MODE edges
* ----------------------------------------------------------------------
* The harness's driver gets a new wave, so MODE leaves the given mode at
* tfirst and returns at tsecond, with 1 ns edges behind its 100 ohm. The
* solver's own time points are written, which are dense at the edges.
let t1 = tfirst
let t1e = tfirst + edge
let t2 = tsecond
let t2e = tsecond + edge
alter @vmode[pwl] = [ 0 0 $&ramp $&given $&t1 $&given $&t1e $&other $&t2 $&other $&t2e $&given ]

* The comparator's flip moves nodes of a few fF quickly, and with the
* default 10 fC charge tolerance the step collapsed at the slow-to-fast
* edge at ff_cold, so it is tightened a hundredfold.
option chgtol=1e-16
tran 50n $&tstop
write gatestress.raw all

* Largest output from the start of the ramp to the first MODE edge
meas tran outp_peak max v(outp) from=0 to=$&tfirst
meas tran outn_peak max v(outn) from=0 to=$&tfirst
let out_peak_v = (outp_peak + outn_peak)/2 + abs(outp_peak - outn_peak)/2
print out_peak_v
.endc
.end
