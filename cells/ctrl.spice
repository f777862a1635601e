* ======================================================================
* ctrl.spice  MODE level shifter and switch drivers on a clamped rail
* ======================================================================

.subckt ctrl VDD VSS VDDD MODE PGFIX PVTOP VBNF NRAIL MODE_NF MODE_NS

* Every mode switch of the IP is an NMOS driven between VSS and NRAIL =
* min(VDD, Ic Rc), so no gate is ever more than Ic Rc from a terminal of
* its device. Ic Rc is 2.76 V typical and 2.47 to 3.06 V over the
* resistor's corners and temperature. With a mismatch sigma of 60 mV it
* stays under the 3.3 V rating at three sigma at 3.6 V, 85 C and the
* resistor's high corner. At 3.0 V the drive is 0.1 V under the rail at
* that corner, 0.25 V at typical and 0.5 V at the low corner.
* VDDD is left unconnected because the level shifter needs no core-supply load.

* ----------------------------------------------------------------------
* Clamped rail
* ----------------------------------------------------------------------
* Five pgfix segments, 1.25 uA into 2.25 Mohm, make the clamp nrref. Below
* the clamp the segments run in triode and nrref follows VDD.
xpnr1  nrref PGFIX VDD   VDD   sg13_hv_pmos w=1.4u  l=2.1u ng=1
xpnr2  nrref PGFIX VDD   VDD   sg13_hv_pmos w=1.4u  l=2.1u ng=1
xpnr3  nrref PGFIX VDD   VDD   sg13_hv_pmos w=1.4u  l=2.1u ng=1
xpnr4  nrref PGFIX VDD   VDD   sg13_hv_pmos w=1.4u  l=2.1u ng=1
xpnr5  nrref PGFIX VDD   VDD   sg13_hv_pmos w=1.4u  l=2.1u ng=1
xrnr   nrref VSS   VSS   rppd         w=0.5u  l=4380u

* NRAIL follows nrref through a long PMOS in triode, which carries no DC
* current, so the two are equal at rest. An NMOS follower from VDD catches
* NRAIL a threshold under nrref if a load pulls on it. With the drivers on
* nrref itself, the 1.25 uA source could not hold the rail under the
* diagonal gmin of the operating point's stepping, and the stepping failed
* in fast mode in 58 of 160 mismatch samples of the DC bench.
xpnrs  NRAIL VSS   nrref nrref sg13_hv_pmos w=0.5u  l=20u  ng=1
xnnrh  VDD   nrref NRAIL VSS   sg13_hv_nmos w=2u    l=0.6u ng=1
* 1 pF holds the rail within about 0.15 V while a MODE edge charges the gates
xcnr   NRAIL VSS         cap_cmim     w=26u   l=26u

* ----------------------------------------------------------------------
* MODE level shifter
* ----------------------------------------------------------------------
* Weak pull-down, 0.25 uA from VBNF
* Holds MODE low, and so the part in slow mode, when the MODE driver is
* unpowered or absent.
xnpd   MODE  VBNF  VSS   VSS   sg13_hv_nmos w=0.5u  l=10u  ng=1

* Load of two pvtop segments, 1.25 uA while MODE is high. The cascode on
* NRAIL keeps lsn, and so the input's drain, at most a threshold under
* NRAIL while the load pulls lstop to VDD. The input is wide so that
* 1.08 V on MODE still sinks the load at ss and -40 C. The stage has one
* state for each level of MODE, so it never latches.
xplsn1 lstop PVTOP VDD   VDD   sg13_hv_pmos w=1.4u  l=2.1u ng=1
xplsn2 lstop PVTOP VDD   VDD   sg13_hv_pmos w=1.4u  l=2.1u ng=1
xnlsc  lstop NRAIL lsn   VSS   sg13_hv_nmos w=2u    l=0.6u ng=1
xnlsi  lsn   MODE  VSS   VSS   sg13_hv_nmos w=4u    l=0.6u ng=2

* ----------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------
* PMOS devices in wells on NRAIL
* lsn rises only to about 0.7 V under NRAIL, so the first PMOS is long
* and passes under 10 nA there. A weak keeper onto NRAIL was tried first:
* its loop made the operating point fail gmin and source stepping in 14 of
* 20 mismatch samples at ss_cold.
xpi1   MODE_NF lsn     NRAIL NRAIL sg13_hv_pmos w=0.5u l=8u   ng=1
xni1   MODE_NF lsn     VSS   VSS   sg13_hv_nmos w=1u   l=0.6u ng=1
xpi2   MODE_NS MODE_NF NRAIL NRAIL sg13_hv_pmos w=2u   l=0.5u ng=1
xni2   MODE_NS MODE_NF VSS   VSS   sg13_hv_nmos w=1u   l=0.6u ng=1

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
xwnrail NRAIL   VSS cparasitic c=10f
xwnrref nrref   VSS cparasitic c=5f
xwmode  MODE    VSS cparasitic c=5f
xwlstop lstop   VSS cparasitic c=5f
xwlsn   lsn     VSS cparasitic c=5f
xwnf    MODE_NF VSS cparasitic c=10f
xwns    MODE_NS VSS cparasitic c=10f

.ends ctrl
