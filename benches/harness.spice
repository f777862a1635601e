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
.param modeopen=0 pinopen={modeopen}
.param iref_ua=10
.param cload_pf=0

* ----------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------
* vstart=0 ramps both supplies and the MODE driver from zero in a
* transient. An operating point takes the DC values, since one sample at
* ss_cold failed to converge with the sources given by their waves alone.
vdd    vdd    0     dc {vdd}  pwl(0 {vstart*vdd} {ramp} {vdd})
vddd   vddd   0     dc {vddd} pwl(0 {vstart*vddd} {ramp} {vddd})
virefs irefs  0     3.3
iref   irefs  iref  {iref_ua*1e-6}
vcms   vcms   0     {vcmv}
rcm    vcms   vcm   1k

* ----------------------------------------------------------------------
* MODE
* ----------------------------------------------------------------------
* A 1.2 V logic driver behind 100 ohm and 2 pF of pin.
* toggle=1 flips MODE at ttoggle with a 10 ns edge.
* modeopen=1 leaves the pin open, with 2 pF and a 1 Gohm leak from VDD,
* the adverse case that the cell's own pull-down must hold the slow mode
* against.
.if (pinopen > 0)
cmode  mode   0     2p
rleak  mode   vdd   1e9

.elseif (vddd > 0)
vmode  modes  0     dc {mode*vddd} pwl(0 {vstart*mode*vddd} {ramp} {mode*vddd} {ttoggle} {mode*vddd} {ttoggle+10n} {(toggle ? 1-mode : mode)*vddd})
rmode  modes  mode  {vddd > 0 ? 100 : 1e12}
cmode  mode   0     2p
rleak  mode   vddd  1e9

.else
* With VDDD at 0 the driver is unpowered and only its output drains are
* left: the NMOS drain's junction to VSS and the PMOS drain's junction to
* its n-well on VDDD, each 0.4 um long over the width of a small output
* stage. 30 fF from VDD, the wire's share beside the supply rail, kicks
* MODE on the ramp. Nothing else holds MODE, so only the cell's own
* pull-down keeps it low.
* The kick must leave the NMOS junction under 3 n Vt of reverse bias
* (78 mV at 27 C). ngspice stalled for good where the kit's darea model
* crossed it slowly, at MODE = 78.2 mV with 50 fF.
rmode  modes  mode  100
cmode  mode   0     2p
xjn    0      modes dantenna  w=2u l=0.4u
xjp    modes  vddd  dpantenna w=3u l=0.4u
ckick  vdd    mode  30f
.endif

* ----------------------------------------------------------------------
* Inputs and load
* ----------------------------------------------------------------------
* Each input around vicm through 100 ohm, amp peak a side in the
* transient and acin differential in AC, and each output into a 2 pF MIM.
* cload_pf above 0 puts exactly that load on each output instead, since
* the MIM comes to 0.9 times its 2 pF at the bcs corners.
vip    vips   0     dc {vicm} ac {acin/2}     sin({vicm} {amp} {f0} 0 0 0)
vin    vins   0     dc {vicm} ac {acin/2} 180 sin({vicm} {amp} {f0} 0 0 180)
rip    vips   inp   100
rin    vins   inn   100
.if (cload_pf > 0)
cl1    outp   0     {cload_pf*1e-12}
cl2    outn   0     {cload_pf*1e-12}
.else
xcl1   outp   0     cap_cmim w=36.5u l=36.5u
xcl2   outn   0     cap_cmim w=36.5u l=36.5u
.endif
