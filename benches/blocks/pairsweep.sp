pairsweep
* ======================================================================
* pairsweep.sp  Open OTA stages at the circuit's own levels
* ======================================================================

* The circuit runs closed-loop to its operating point, and its levels are
* handed to open copies of the schematic OTA and DDA (pairsweep_copies.cir),
* whose input pair and second stage are swept. netlist.spice holds every
* cell with the schematic core, so that the core's inner nodes have names.
* The instance names xdut, xcore and xdda must stay.
.include benches/harness.spice
.param mode=0 vdd=3.3 vddd=1.2
.include corner.spice
.include netlist.spice
.include cells/lardiff.spice
.csparam mode={mode}
.csparam vdd={vdd}

xdut    vdd 0 vddd inp inn outp outn vcm iref mode outp outn sump sumn sump sumn outp outn loadg loadg lardiff_loops

.control
set num_threads=1
echo "resolved mode=$&mode vdd=$&vdd"
op

* levels of the circuit
let level_vdd  = v(vdd)
let level_vbn  = v(xdut.vbn)
let level_vbnc = v(xdut.vbnc)
let level_vbp  = v(xdut.vbp)
let level_vbnf = v(xdut.vbnf)
let level_vbns = v(xdut.vbns)
let level_vcm  = v(vcm)
let level_load = v(loadg)
let level_sum  = (v(sump) + v(sumn)) / 2
let level_x1   = (v(xdut.xcore.x1p) + v(xdut.xcore.x1n)) / 2
let level_out  = (v(outp) + v(outn)) / 2
let level_dr   = v(xdut.xcore.xdda.dr)
set held_vdd  = "$&level_vdd"
set held_vbn  = "$&level_vbn"
set held_vbnc = "$&level_vbnc"
set held_vbp  = "$&level_vbp"
set held_vbnf = "$&level_vbnf"
set held_vbns = "$&level_vbns"
set held_vcm  = "$&level_vcm"
set held_load = "$&level_load"
set held_sum  = "$&level_sum"
set held_x1   = "$&level_x1"
set held_out  = "$&level_out"
set held_dr   = "$&level_dr"

* The copies take the sweeps alone, because with the whole circuit beside
* them every return of the nested sweep fell back to gmin stepping.
source benches/blocks/pairsweep_copies.cir
alter vsup  dc = $held_vdd
alter vbn   dc = $held_vbn
alter vbnc  dc = $held_vbnc
alter vbp   dc = $held_vbp
alter vbnf  dc = $held_vbnf
alter vbns  dc = $held_vbns
alter vcm   dc = $held_vcm
alter vload dc = $held_load
alter vsum  dc = $held_sum
alter vx1   dc = $held_x1
alter vout  dc = $held_out
alter vdr   dc = $held_dr

option method=gear reltol=1e-6 abstol=1e-14
set wr_singlescale
set wr_vecnames
option numdgt=12

* Input pair. Its differential drain current, which the positive input
* raises, is read in the sources that hold the first-stage outputs.
dc vdiff -50m 50m 1m
let vid_v = v(vd)
let id_a = i(ex1p) - i(ex1n)
let pair_points = length(id_a)
echo "pair_points = $&pair_points"
setscale vid_v
wrdata pairsweep.txt id_a

* Second stage over its input and the output swing. Its differential
* output current, which X1P above X1N raises, is read in the sources that
* hold the outputs, and the first stage's output current in those that
* hold X1.
dc vstage -40m 40m 4m vswing -0.8 0.8 0.2
let vx_v = v(vx)
let vo_v = v(vo)
let io_a = i(eop) - i(eon)
let ix_a = i(ex1p) - i(ex1n)
let stage_points = length(io_a)
echo "stage_points = $&stage_points"
setscale vx_v
wrdata stagesweep.txt vo_v io_a ix_a
.endc

.end
