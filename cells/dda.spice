* ======================================================================
* dda.spice  Degenerated DDA output common-mode loop
* ======================================================================

.subckt dda VDD VSS OUTP OUTN SENP SENN VCM VBNF

* The sense gates have their own ports so that the stability bench can open
* the loop there. The top cell ties SENP to OUTP and SENN to OUTN.

* ----------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------
* Bulk on source in its own isolated p-well, so that the output-side
* source swing adds no body-effect Vod^2 term. 80 um2 holds the pair
* offset near 0.8 mV sigma per device, and the long channel keeps the
* drain-voltage swing from adding a Vod^2 term of its own.
xa1    DO    SENP  SA1   SA1   sg13_hv_nmos  w=10u l=8u ng=1
xa2    DR    VCM   SA2   SA2   sg13_hv_nmos  w=10u l=8u ng=1
xb1    DO    SENN  SB1   SB1   sg13_hv_nmos  w=10u l=8u ng=1
xb2    DR    VCM   SB2   SB2   sg13_hv_nmos  w=10u l=8u ng=1

xwella1  SA1  VDD  VSS  isolbox  w=13.34u l=12.65u
xwella2  SA2  VDD  VSS  isolbox  w=13.34u l=12.65u
xwellb1  SB1  VDD  VSS  isolbox  w=13.34u l=12.65u
xwellb2  SB2  VDD  VSS  isolbox  w=13.34u l=12.65u

* degeneration, 300 kohm typical, 2 uA * R = 0.6 V
xra    SA1   SA2   VSS   rppd  w=0.5u l=584u
xrb    SB1   SB2   VSS   rppd  w=0.5u l=584u

* ----------------------------------------------------------------------
* Split tails
* ----------------------------------------------------------------------
* Each tail is a 2x2 series-parallel composite of the VBNF unit, so it
* carries 2 uA at the unit's current density with half its offset.
xta1a  SA1   VBNF  TA1   VSS   sg13_hv_nmos  w=4u l=10u ng=1
xta1b  SA1   VBNF  TA1   VSS   sg13_hv_nmos  w=4u l=10u ng=1
xta1c  TA1   VBNF  VSS   VSS   sg13_hv_nmos  w=4u l=10u ng=1
xta1d  TA1   VBNF  VSS   VSS   sg13_hv_nmos  w=4u l=10u ng=1

xta2a  SA2   VBNF  TA2   VSS   sg13_hv_nmos  w=4u l=10u ng=1
xta2b  SA2   VBNF  TA2   VSS   sg13_hv_nmos  w=4u l=10u ng=1
xta2c  TA2   VBNF  VSS   VSS   sg13_hv_nmos  w=4u l=10u ng=1
xta2d  TA2   VBNF  VSS   VSS   sg13_hv_nmos  w=4u l=10u ng=1

xtb1a  SB1   VBNF  TB1   VSS   sg13_hv_nmos  w=4u l=10u ng=1
xtb1b  SB1   VBNF  TB1   VSS   sg13_hv_nmos  w=4u l=10u ng=1
xtb1c  TB1   VBNF  VSS   VSS   sg13_hv_nmos  w=4u l=10u ng=1
xtb1d  TB1   VBNF  VSS   VSS   sg13_hv_nmos  w=4u l=10u ng=1

xtb2a  SB2   VBNF  TB2   VSS   sg13_hv_nmos  w=4u l=10u ng=1
xtb2b  SB2   VBNF  TB2   VSS   sg13_hv_nmos  w=4u l=10u ng=1
xtb2c  TB2   VBNF  VSS   VSS   sg13_hv_nmos  w=4u l=10u ng=1
xtb2d  TB2   VBNF  VSS   VSS   sg13_hv_nmos  w=4u l=10u ng=1

* ----------------------------------------------------------------------
* Load mirror
* ----------------------------------------------------------------------
* 50 kohm drops 0.2 V at 4 uA and takes most of the mirror's offset
* away from the PMOS thresholds. W/L = 5, in four 2.5 um fingers, keeps
* DO high enough for the input devices to stay saturated at 2.2 V out,
* ss, 85 C.
xrld   VDD   LD    VSS   rppd  w=1u l=190u
xrlr   VDD   LR    VSS   rppd  w=1u l=190u
xld    DO    DO    LD    VDD   sg13_hv_pmos  w=10u l=2u ng=4
xlr    DR    DO    LR    VDD   sg13_hv_pmos  w=10u l=2u ng=4

* ----------------------------------------------------------------------
* Correction devices
* ----------------------------------------------------------------------
* Eight 0.625 um fingers, short and wide for gm at 5 uA, so the loop's
* output pole stays well above the 1 MHz crossover. They carry the current
* that the output stage's sinks set, about 6 uA each in slow mode and
* 16 uA in fast mode.
xcp    OUTP  DR    VDD   VDD   sg13_hv_pmos  w=5u l=0.5u ng=8
xcn    OUTN  DR    VDD   VDD   sg13_hv_pmos  w=5u l=0.5u ng=8

* ----------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------
* 0.8 pF each against the DDA's 9 to 11 uS puts the crossover near 1 MHz.
* The top plate is on DR, the node that can least afford bottom-plate
* parasitics.
xcmp   DR    ZP    cap_cmim  w=23u l=23u
xcmn   DR    ZN    cap_cmim  w=23u l=23u

* Nulling resistors, 76 kohm typical, above 1/gm of the correction devices
* down to about 1 uA a side. A 2.4 V input common mode leaves them 2.5 uA
* in slow mode, and without the resistors the margin falls under 50 deg
* below 2.8 uA.
xrzp   ZP    OUTP  VSS   rppd  w=0.5u l=150u
xrzn   ZN    OUTN  VSS   rppd  w=0.5u l=150u

.ends dda
