* ======================================================================
* harness.spice  Supplies, pin drive and load of every bench
* ======================================================================
* Include it above the deck's own .param lines, which then override
* these defaults, as the corner's do after them.

.param mode=1 vdd=3.3 vddd=1.2
.param vcmv=1.8 vicm={vcmv}
.param amp=0 f0=100k acin=0
.param vstart=1 ramp=10u
.param toggle=0 ttoggle=1

* ----------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------
* vstart=0 ramps both supplies and the MODE driver from zero in a
* transient. An operating point takes the DC values, since one sample at
* ss_cold failed to converge with the sources given by their waves alone.
vdd    vdd    0     dc {vdd}  pwl(0 {vstart*vdd} {ramp} {vdd})
vddd   vddd   0     dc {vddd} pwl(0 {vstart*vddd} {ramp} {vddd})
virefs irefs  0     3.3
iref   irefs  iref  10u
vcms   vcms   0     {vcmv}
rcm    vcms   vcm   1k

* ----------------------------------------------------------------------
* MODE
* ----------------------------------------------------------------------
* A 1.2 V logic driver behind 100 ohm and 2 pF of pin. With VDDD at 0
* the driver is unpowered, so it is left as a 1 Gohm leak to VDDD, drawn
* as a resistor because a junction diode there stopped the operating point
* at ff, -40 C.
* toggle=1 flips MODE at ttoggle with a 10 ns edge.
vmode  modes  0     dc {mode*vddd} pwl(0 {vstart*mode*vddd} {ramp} {mode*vddd} {ttoggle} {mode*vddd} {ttoggle+10n} {(toggle ? 1-mode : mode)*vddd})
rmode  modes  mode  {vddd > 0 ? 100 : 1e12}
cmode  mode   0     2p
rleak  mode   vddd  1e9

* ----------------------------------------------------------------------
* Inputs and load
* ----------------------------------------------------------------------
* Each input around vicm through 100 ohm, amp peak a side in the
* transient and acin differential in AC, and each output into a 2 pF MIM.
vip    vips   0     dc {vicm} ac {acin/2}     sin({vicm} {amp} {f0} 0 0 0)
vin    vins   0     dc {vicm} ac {acin/2} 180 sin({vicm} {amp} {f0} 0 0 180)
rip    vips   inp   100
rin    vins   inn   100
xcl1   outp   0     cap_cmim w=36.5u l=36.5u
xcl2   outn   0     cap_cmim w=36.5u l=36.5u
