* ======================================================================
* ctrl.spice  MODE input comparator and switch drivers on a ratio rail
* ======================================================================

.subckt ctrl VDD VSS VDDD MODE PGFIX PVTOP VBNF NRAIL MODE_NF MODE_NS

* Every mode switch of the IP is an NMOS driven between VSS and NRAIL =
* 6/7 VDD, so no gate is more than about 3.1 V from a terminal of its
* device at 3.6 V. The rail is a ratio of matched segments, so process,
* temperature, IREF and mismatch move it by a few mV only. In slow mode
* the first inverter's current takes 30 to 150 mV off it. At 3.0 V the
* drive is 2.5 V or more.

* ----------------------------------------------------------------------
* Rail
* ----------------------------------------------------------------------
* Seven rhigh segments of 0.94 Mohm, 0.5 uA at 3.3 V, one above the rail
* and six below. The capacitors are in the same 6 to 1 ratio, so the rail
* is 6/7 VDD during a supply ramp of any speed as well, and they supply
* the drivers' charge at a MODE edge.
xrn1   VDD   NRAIL VSS   rhigh        w=0.5u  l=345u
xrn2   NRAIL nr5   VSS   rhigh        w=0.5u  l=345u
xrn3   nr5   nr4   VSS   rhigh        w=0.5u  l=345u
xrn4   nr4   nr3   VSS   rhigh        w=0.5u  l=345u
xrn5   nr3   nr2   VSS   rhigh        w=0.5u  l=345u
xrn6   nr2   nr1   VSS   rhigh        w=0.5u  l=345u
xrn7   nr1   VSS   VSS   rhigh        w=0.5u  l=345u
* 4.5 pF over 0.7 pF plus about 50 fF of wells, gates and wire. A MODE
* edge takes about 0.3 pC from the rail at 3.6 V, 0.1 pC of it for the
* MODE_NF line, which dipped the rail by 0.12 V with 1.5 and 0.2 pF.
xcnt   VDD   NRAIL       cap_cmim     w=54.8u l=54.8u
xcnb   NRAIL VSS         cap_cmim     w=21.6u l=21.6u

* ----------------------------------------------------------------------
* MODE input
* ----------------------------------------------------------------------
* Weak pull-down, 0.25 uA from VBNF
* Holds MODE low, and so the part in slow mode, when the MODE driver is
* unpowered or absent.
xnpd   MODE  VBNF  VSS   VSS   sg13_hv_nmos w=0.5u  l=10u  ng=1

* Reference, 0.44 VDDD from a 2.2 Mohm divider, 0.55 uA from VDDD
xrvt   VDDD  mref  VSS   rhigh        w=0.5u  l=448u
xrvb   mref  VSS   VSS   rhigh        w=0.5u  l=352u

* PMOS pair on a 0.5 uA pgfix tail, wells on the tail node, so that no
* gate sees more than about 1.6 V to its bulk. The MODE side is three
* units against one, and the cross-coupled loads are 1.5 times the
* diodes. The part then reads fast once the reference side carries 1.5
* times the MODE side's current, and slow again once it carries less
* than 1/1.5 of it. Both trips lie above mref by n Vt ln 3 give or take
* n Vt ln 1.5, so MODE and VDDD both at 0 also give the slow mode.
xpct1  ctail PGFIX VDD   VDD   sg13_hv_pmos w=1.4u  l=2.1u ng=1
xpct2  ctail PGFIX VDD   VDD   sg13_hv_pmos w=1.4u  l=2.1u ng=1
xpca1  csa   MODE  ctail ctail sg13_hv_pmos w=2u    l=2u   ng=1
xpca2  csa   MODE  ctail ctail sg13_hv_pmos w=2u    l=2u   ng=1
xpca3  csa   MODE  ctail ctail sg13_hv_pmos w=2u    l=2u   ng=1
xpcb   csb   mref  ctail ctail sg13_hv_pmos w=2u    l=2u   ng=1
xnda   csa   csa   VSS   VSS   sg13_hv_nmos w=1u    l=2u   ng=1
xndb   csb   csb   VSS   VSS   sg13_hv_nmos w=1u    l=2u   ng=1
xnxa   csa   csb   VSS   VSS   sg13_hv_nmos w=1.5u  l=2u   ng=1
xnxb   csb   csa   VSS   VSS   sg13_hv_nmos w=1.5u  l=2u   ng=1

* Output stage, ten csb diodes against one pvtop segment (0.625 uA) in
* fast mode, none in slow mode. The csb diode carries 40 % of the tail
* or more whenever the fast state holds, so the stage sinks at least
* 2 uA then and switches only when the pair flips. A short output device
* of the same W/L ratio sank only 0.6 uA at ss, 85 C, where the short
* channel's higher threshold took its share, and lsn then followed the
* diode's current through the hysteresis band, with the drivers'
* crossover pulling NRAIL down by 0.22 V on a slow edge.
* The cascode on NRAIL keeps lsn at most a threshold under NRAIL while
* the load pulls lstop to VDD.
xplsn  lstop PVTOP VDD   VDD   sg13_hv_pmos w=1.4u  l=2.1u ng=1
xnlsc  lstop NRAIL lsn   VSS   sg13_hv_nmos w=6u    l=0.6u ng=1
xnlsi  lsn   csb   VSS   VSS   sg13_hv_nmos w=10u   l=2u   ng=10

* 60 nA sink from VBNF, so that in slow mode the cascode carries a set
* current and lsn sits a defined Vgs under NRAIL, not where the output
* device's leakage left it. A keeper onto NRAIL was tried in its place:
* at 0.5 uA it held lsn in the middle of its fall for 100 ns, and at
* either strength its loop made the operating point fall back to the
* transient in fast mode in 3 of 20 mismatch samples at ss, -40 C.
xnlsk  lsn   VBNF  VSS   VSS   sg13_hv_nmos w=0.5u  l=40u  ng=1

* ----------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------
* PMOS devices in wells on NRAIL
* lsn rises to 0.6 to 0.9 V under NRAIL, so the first PMOS is long and
* passes up to about 150 nA there. The cascode is wide, which keeps its
* Vgs, and so that current, low. The first inverter drives only the
* next gate. With the switch lines on it, MODE_NF rose over 100 ns
* through the second inverter's threshold, and that crossover pulled
* NRAIL down by 0.34 V at every edge.
xpi1   lsb     lsn     NRAIL NRAIL sg13_hv_pmos w=0.5u l=8u   ng=1
xni1   lsb     lsn     VSS   VSS   sg13_hv_nmos w=1u   l=0.6u ng=1
xpi2   MODE_NS lsb     NRAIL NRAIL sg13_hv_pmos w=0.5u l=1u   ng=1
xni2   MODE_NS lsb     VSS   VSS   sg13_hv_nmos w=0.5u l=0.6u ng=1
xpi3   MODE_NF MODE_NS NRAIL NRAIL sg13_hv_pmos w=1u   l=0.5u ng=1
xni3   MODE_NF MODE_NS VSS   VSS   sg13_hv_nmos w=0.5u l=0.6u ng=1

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
xwnrail NRAIL   VSS cparasitic c=10f
xwmode  MODE    VSS cparasitic c=5f
xwmref  mref    VSS cparasitic c=5f
xwctail ctail   VSS cparasitic c=5f
xwcsa   csa     VSS cparasitic c=5f
xwcsb   csb     VSS cparasitic c=5f
xwlstop lstop   VSS cparasitic c=5f
xwlsn   lsn     VSS cparasitic c=5f
xwlsb   lsb     VSS cparasitic c=5f
xwnf    MODE_NF VSS cparasitic c=10f
xwns    MODE_NS VSS cparasitic c=10f

.ends ctrl
