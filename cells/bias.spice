* ======================================================================
* bias.spice  Bias currents, mode switches and VREF1
* ======================================================================

.subckt bias VDD VSS IREF PGFIX PVTOP NRAIL MODE_NF MODE_NS VBN VBNC VBP VBNF VBNS VREF1

* VREF1 replica, retuned with the OTA
* rlen is an rppd length at w=1u (about 200 kohm typical).
.param rlen=768u
.param repw=6u repl=0.5u

* Every mode switch is an NMOS driven from ctrl between VSS and NRAIL.
* Where a switch would meet a node that rises to VDD while it is off, an
* NMOS cascode on NRAIL stands between them.

* ----------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------
* 16 NMOS segments take IREF, so each mirror segment carries 0.625 uA.
* Segment w=1.5u l=6u runs at 2.5 uA/sq (gm/Id near 7.5) for matching.
xnref01 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnref02 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnref03 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnref04 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnref05 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnref06 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnref07 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnref08 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnref09 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnref10 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnref11 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnref12 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnref13 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnref14 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnref15 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnref16 nref nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1

* Diode-connected cascode on the segments. Every NMOS output is cascoded
* from IREF because the hv NMOS at l=6u still gains 2 % of current from
* 0.75 V to 2.4 V of drain voltage. A cascode finger of w=3u l=1u per
* segment runs in weak inversion to keep the IREF pin low (1.85 V at ss).
xncref IREF IREF nref VSS sg13_hv_nmos w=48u l=1u ng=16

* ----------------------------------------------------------------------
* PMOS masters
* ----------------------------------------------------------------------
* VBN path masters
* The always-on half segment has a master of its own (pgate, 1.25 uA).
* The switched group's master (pgsw, 2.5 uA in its diodes) is fed
* through an NMOS switch on the NMOS side, so in slow mode the group
* turns off at its gates. No node of the group is then pulled to a rail,
* and nothing is dumped into VBN at the slow-to-fast step. Switching the
* group below its cascode instead left bnd at VDD in slow mode, and its
* charge stepped Voc by 0.53 V at the toggle at tt against 68 mV.
* One pgate segment (0.625 uA) feeds pgsw from VDD beside its diodes. In
* fast mode it is a fixed share of the master's current, made up by a
* fifth feed segment. In slow mode it holds pgsw at VDD in triode, so the
* group is off. The first version held pgsw on a 12.5 nA standby feed
* alone, with the group at 23 nA: gmin stepping failed at that
* subthreshold node in slow mode in most mismatch samples, and in 4 of 80
* samples of the DC bench source stepping failed as well. A hold of
* 62 nA failed the same way, and one from pgfix failed gmin and source
* stepping once in fast mode at ff, -40 C. The standby feed still keeps
* pscas defined while the switch is off.
* PMOS segment w=1.4u l=2.1u runs at 0.94 uA/sq (gm/Id near 7.5).
xnpm1 pmfeed nref  VSS    VSS sg13_hv_nmos w=1.5u l=6u   ng=1
xnpm2 pmfeed nref  VSS    VSS sg13_hv_nmos w=1.5u l=6u   ng=1
xncpm pgate  IREF  pmfeed VSS sg13_hv_nmos w=6u   l=1u   ng=2
xppm1 pgate  pgate VDD    VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xppm2 pgate  pgate VDD    VDD sg13_hv_pmos w=1.4u l=2.1u ng=1

xnps1 psfeed nref  VSS    VSS sg13_hv_nmos w=1.5u l=6u   ng=1
xnps2 psfeed nref  VSS    VSS sg13_hv_nmos w=1.5u l=6u   ng=1
xnps3 psfeed nref  VSS    VSS sg13_hv_nmos w=1.5u l=6u   ng=1
xnps4 psfeed nref  VSS    VSS sg13_hv_nmos w=1.5u l=6u   ng=1
xnps5 psfeed nref  VSS    VSS sg13_hv_nmos w=1.5u l=6u   ng=1
xsnps pscas  MODE_NF psfeed VSS sg13_hv_nmos w=1.2u l=1u ng=4
xnpst pscas  nref  VSS    VSS sg13_hv_nmos w=0.3u l=60u  ng=1
xncps pgsw   IREF  pscas  VSS sg13_hv_nmos w=12u  l=1u   ng=4
xppsh  pgsw  pgate VDD    VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xppsw1 pgsw  pgsw  VDD    VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xppsw2 pgsw  pgsw  VDD    VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xppsw3 pgsw  pgsw  VDD    VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xppsw4 pgsw  pgsw  VDD    VDD sg13_hv_pmos w=1.4u l=2.1u ng=1

* Fixed-current master, 1.25 uA
* Kept apart from pgate so that VBNF does not see its kicks. Five
* segments at 0.25 uA each give VBNF (8 segments, 2 uA) an integer ratio.
xnpf1 pffeed nref  VSS    VSS sg13_hv_nmos w=1.5u l=6u   ng=1
xnpf2 pffeed nref  VSS    VSS sg13_hv_nmos w=1.5u l=6u   ng=1
xncpf PGFIX  IREF  pffeed VSS sg13_hv_nmos w=6u   l=1u   ng=2
xppf1 PGFIX  PGFIX VDD    VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xppf2 PGFIX  PGFIX VDD    VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xppf3 PGFIX  PGFIX VDD    VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xppf4 PGFIX  PGFIX VDD    VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xppf5 PGFIX  PGFIX VDD    VDD sg13_hv_pmos w=1.4u l=2.1u ng=1

* PMOS cascode bias, 0.625 uA
* Replica stack of one PMOS segment and one cascode finger, so that the
* cascoded VBN segments run at the Vsd of their master (no CLM error).
* PVTOP also biases the MODE level shifter's load in ctrl, whose drain
* swings rail to rail, because kicks on this stack reach the outputs only
* through the cascode gates.
* The feed segment is not cascoded. Two PMOS Vsg below VDD left a cascode
* here with 9 mV of Vds at ss, -40 C and 3.0 V, and the uncascoded segment
* sits near its master's Vds there anyway.
xnvc  vcasp  nref  VSS    VSS sg13_hv_nmos w=1.5u l=6u   ng=1
xpvcc vcasp  vcasp PVTOP  VDD sg13_hv_pmos w=4u   l=1u   ng=1
xpvcs PVTOP  PVTOP VDD    VDD sg13_hv_pmos w=1.4u l=2.1u ng=1

* ----------------------------------------------------------------------
* VBP master, 0.31 or 5 uA
* ----------------------------------------------------------------------
* A half segment is always on and seven and a half more are added in fast
* mode. The half segments set the slow-mode current.
* The switch sits between segment and cascode, so VBP never meets a node
* that was pulled to a rail while the group was off. The always-on
* segment has its own switch, tied on, for the same drop in both branches.
xnbp0 bpseg0 nref VSS VSS sg13_hv_nmos w=0.78u l=6u ng=1
xnbp1 bpseg  nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnbp2 bpseg  nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnbp3 bpseg  nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnbp4 bpseg  nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnbp5 bpseg  nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnbp6 bpseg  nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnbp7 bpseg  nref VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1
xnbp8 bpseg  nref VSS VSS sg13_hv_nmos w=0.78u l=6u ng=1

* switches, one 0.3u finger per segment (6 to 15 mV of drop)
* The always-on switch takes its gate from NRAIL, the switched one's
* high level, so both drop the same.
xsnbp0 bpcas  NRAIL   bpseg0 VSS sg13_hv_nmos w=0.3u l=1u ng=1
xsnbp  bpcas  MODE_NF bpseg  VSS sg13_hv_nmos w=2.1u l=1u ng=7

* cascode, w=3u l=1u per segment as in the reference stack
* One cascode for both groups, so that bpcas carries the half segment's
* current in slow mode instead of floating under an off switch.
xncbp  VBP IREF bpcas  VSS sg13_hv_nmos w=24u l=1u ng=8

* diode-connected PMOS unit
xpbp VBP VBP VDD VDD sg13_hv_pmos w=8u l=1u ng=1

* ----------------------------------------------------------------------
* VBN master, 0.31 or 5 uA
* ----------------------------------------------------------------------
* PMOS segments and cascodes as in the VBP master's mirror image. The
* switched group takes its gates from pgsw. Both groups share one
* cascode, so that bnseg carries the half segment's current in slow mode
* instead of floating under the group that is off.
xpbn0 bnseg  pgate VDD VDD sg13_hv_pmos w=0.65u l=2.1u ng=1
xpbn1 bnseg  pgsw  VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbn2 bnseg  pgsw  VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbn3 bnseg  pgsw  VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbn4 bnseg  pgsw  VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbn5 bnseg  pgsw  VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbn6 bnseg  pgsw  VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbn7 bnseg  pgsw  VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbn8 bnseg  pgsw  VDD VDD sg13_hv_pmos w=0.65u l=2.1u ng=1

* cascode, w=4u l=1u per segment as in the vcasp stack
xpcbn  VBN vcasp bnseg  VDD sg13_hv_pmos w=32u l=1u ng=8

* cascoded NMOS unit, gate from the top so that the lower device sits at
* the output loads' Vds
xnbn  nbm VBN  VSS VSS sg13_hv_nmos w=8u l=1u ng=1
xnbnc VBN VBNC nbm VSS sg13_hv_nmos w=8u l=1u ng=1

* ----------------------------------------------------------------------
* VBNF master, 2 uA in both modes
* ----------------------------------------------------------------------
xpbnf1 VBNF PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbnf2 VBNF PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbnf3 VBNF PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbnf4 VBNF PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbnf5 VBNF PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbnf6 VBNF PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbnf7 VBNF PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbnf8 VBNF PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xnbnf  VBNF VBNF  VSS VSS sg13_hv_nmos w=4u   l=10u  ng=1

* ----------------------------------------------------------------------
* VBNS master, 2 uA in fast mode only
* ----------------------------------------------------------------------
* Gates the output stage's switched sinks, which carry the fast-mode share
* of the correction current. Their own master keeps VBNF, and so the DDA
* tails, free of kicks when MODE toggles. In slow mode the feed is switched
* off and VBNS is pulled to VSS.
xpbns1 bnsfeed PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbns2 bnsfeed PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbns3 bnsfeed PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbns4 bnsfeed PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbns5 bnsfeed PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbns6 bnsfeed PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbns7 bnsfeed PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbns8 bnsfeed PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
* The feed is switched below an NMOS cascode on NRAIL. While it is off
* the segments pull bnsfeed to VDD, which the cascode holds off the
* switch, and VBNS is pulled to VSS.
xncbns bnsfeed NRAIL   bnsmid  VSS sg13_hv_nmos w=2u   l=0.6u ng=1
xsnbnf bnsmid  MODE_NF VBNS    VSS sg13_hv_nmos w=2u   l=0.6u ng=1
* Hold of the midpoint on NRAIL in slow mode, which keeps the cascode off.
* Left floating, such midpoints stalled the operating point (see VREF1).
xphbns bnsmid  MODE_NF NRAIL   NRAIL sg13_hv_pmos w=0.5u l=1u ng=1
xnbns  VBNS    VBNS    VSS     VSS sg13_hv_nmos w=4u   l=10u  ng=1
xsnbns VBNS    MODE_NS VSS     VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

* ----------------------------------------------------------------------
* VBNC, output-load cascode bias, 0.5 uA in both modes
* ----------------------------------------------------------------------
* A long diode puts VBNC about 0.5 V over an NMOS threshold, which holds the
* lower load devices 0.3 to 0.5 V over their Vdsat in both modes.
xpbnc1 VBNC PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xpbnc2 VBNC PGFIX VDD VDD sg13_hv_pmos w=1.4u l=2.1u ng=1
xnbnc0 VBNC VBNC  VSS VSS sg13_hv_nmos w=1u   l=20u  ng=1

* ----------------------------------------------------------------------
* VREF1 replica chain, 2 uA
* ----------------------------------------------------------------------
xrref VDD   rmid  VSS  rppd w=1u l={rlen}

xprep VREF1 VREF1 rmid rmid sg13_hv_pmos w={repw} l={repl} ng=1

* Fast-mode sink, 0.5 uA more through the replica, about 0.11 V lower VREF1
* The pair runs at three times the replica's current density in fast mode,
* so VREF1 is lowered there to keep the second-stage tail 100 mV over its
* Vdsat at 3.0 V and 85 C. The sink is 0.8 segment by width, switched
* onto the source of the main sink's IREF cascode. A first version
* sank the current from rmid under an NMOS cascode on NRAIL: with that
* path in the cell no operating point in slow mode converged by gmin or
* source stepping, and ngspice fell back to transient ones, which left the
* stability bench's AC runs on slightly different points.
xsnvf  vrsink MODE_NF vfs   VSS sg13_hv_nmos w=1u   l=1u   ng=1
xnvf   vfs   nref    VSS    VSS sg13_hv_nmos w=1.2u l=6u   ng=1

* Sink of 3.2 NMOS segments by width. It is drawn 4.5u wide, not 4.8u,
* because the narrow segments carry more current per width.
xnvref  vrsink nref VSS    VSS sg13_hv_nmos w=4.5u l=6u ng=1
xncvref VREF1  IREF vrsink VSS sg13_hv_nmos w=12u  l=1u ng=4

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
xwiref   IREF    VSS cparasitic c=5f
xwnref   nref    VSS cparasitic c=5f
xwpmfeed pmfeed  VSS cparasitic c=5f
xwpgate  pgate   VSS cparasitic c=5f
xwpsfeed psfeed  VSS cparasitic c=5f
xwpscas  pscas   VSS cparasitic c=5f
xwpgsw   pgsw    VSS cparasitic c=5f
xwpffeed pffeed  VSS cparasitic c=5f
xwpgfix  PGFIX   VSS cparasitic c=5f
xwvcasp  vcasp   VSS cparasitic c=5f
xwpvtop  PVTOP   VSS cparasitic c=5f
xwbpseg0 bpseg0  VSS cparasitic c=5f
xwbpseg  bpseg   VSS cparasitic c=5f
xwbpcas  bpcas   VSS cparasitic c=5f
xwvbp    VBP     VSS cparasitic c=5f
xwbnseg  bnseg   VSS cparasitic c=5f
xwvbn    VBN     VSS cparasitic c=5f
xwnbm    nbm     VSS cparasitic c=5f
xwvbnc   VBNC    VSS cparasitic c=5f
xwvbnf   VBNF    VSS cparasitic c=5f
xwbnsfd  bnsfeed VSS cparasitic c=5f
xwbnsmid bnsmid  VSS cparasitic c=5f
xwvbns   VBNS    VSS cparasitic c=5f
xwrmid   rmid    VSS cparasitic c=5f
xwvrsink vrsink  VSS cparasitic c=5f
xwvfs    vfs     VSS cparasitic c=5f
xwvref1  VREF1   VSS cparasitic c=5f

.ends bias
