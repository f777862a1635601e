pairsweep copies
* ======================================================================
* pairsweep_copies.cir  Open copies of the OTA and DDA, sourced by pairsweep.sp
* ======================================================================

.include corner.spice
.include netlist.spice

* ----------------------------------------------------------------------
* Levels of the circuit, set by pairsweep.sp
* ----------------------------------------------------------------------
vsup    vdd   0     0
vbn     bn    0     0
vbnc    bnc   0     0
vbp     bp    0     0
vbnf    bnf   0     0
vbns    bns   0     0
vcm     cm    0     0
vload   lg    0     0
vsum    sc    0     0
vx1     xc    0     0
vout    oc    0     0

* ----------------------------------------------------------------------
* Swept ports
* ----------------------------------------------------------------------
* Each port pair of the OTA's copy has a differential source of its own
* around the circuit's level. The DDA's copy loads the outputs as the DDA
* does, with its DR held at the circuit's, so the instance must stay
* xcopy.
vdiff   vd    0     0
vstage  vx    0     0
vswing  vo    0     0
eip     pinp  sc    vd     0     0.5
ein     pinn  sc    vd     0    -0.5
ex1p    px1p  xc    vx     0     0.5
ex1n    px1n  xc    vx     0    -0.5
eop     poutp oc    vo     0     0.5
eon     poutn oc    vo     0    -0.5
vdr     xcopy.dr 0  0

xpair   vdd 0 pinp pinn px1p px1n poutp poutn lg bn bnc bp bnf bns ota
xcopy   vdd 0 poutp poutn poutp poutn cm bnf dda

.end
