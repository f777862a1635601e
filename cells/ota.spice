* ======================================================================
* ota.spice  Two-stage Miller fully differential OTA
* ======================================================================

.subckt ota VDD VSS INP INN X1P X1N OUTP OUTN LOADG VBN VBNC VBP VBNF VBNS

* ----------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------
* tail, 12 VBN units: 60 uA fast, 7.5 uA slow
xm0   tail1 VBN  VSS   VSS  sg13_hv_nmos w=96u  l=1u ng=12
* input pair, gm/Id 14 fast, weak inversion slow
xm1   X1N   INP  tail1 VSS  sg13_hv_nmos w=40u  l=1u ng=4
xm2   X1P   INN  tail1 VSS  sg13_hv_nmos w=40u  l=1u ng=4
* loads, 4 fixed VBP units and twice the CMFB1 diode each
* The fixed part keeps the CMFB1 loop gain low, so its crossover stays under the
* pole at LOADG in slow mode.
xm3a  X1N   VBP   VDD  VDD  sg13_hv_pmos w=32u  l=1u ng=4
xm4a  X1P   VBP   VDD  VDD  sg13_hv_pmos w=32u  l=1u ng=4
xm3b  X1N   LOADG VDD  VDD  sg13_hv_pmos w=16u  l=1u ng=2
xm4b  X1P   LOADG VDD  VDD  sg13_hv_pmos w=16u  l=1u ng=2

* ----------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------
* tail, 64 VBP units: 320 uA fast, 40 uA slow
xm5   tail2 VBP  VDD   VDD  sg13_hv_pmos w=512u l=1u ng=64
* pair with its n-well on the tail node, 1.4 mS a side fast
xm6   OUTP  X1N  tail2 tail2 sg13_hv_pmos w=160u l=0.5u ng=16
xm7   OUTN  X1P  tail2 tail2 sg13_hv_pmos w=160u l=0.5u ng=16
* loads, 32 cascoded VBN units each: exactly half the tail
* The cascode holds each load at its master's Vds. Uncascoded, the l=1u
* loads carried 13 to 17 % over half the tail through channel-length
* modulation, and the correction current took whatever was left.
xm8   OUTPC VBN  VSS   VSS  sg13_hv_nmos w=256u l=1u ng=32
xm9   OUTNC VBN  VSS   VSS  sg13_hv_nmos w=256u l=1u ng=32
xm8c  OUTP  VBNC OUTPC VSS  sg13_hv_nmos w=256u l=1u ng=32
xm9c  OUTN  VBNC OUTNC VSS  sg13_hv_nmos w=256u l=1u ng=32
* sinks that set the DDA's correction current, 6 uA a side in both modes
* and 10 uA more in fast mode
* The loads match half the tail only to 3 % sigma in fast mode, and the
* correction current must stay positive in every mismatch sample.
xm10  OUTP  VBNF VSS   VSS  sg13_hv_nmos w=12u  l=10u ng=3
xm11  OUTN  VBNF VSS   VSS  sg13_hv_nmos w=12u  l=10u ng=3
xm12  OUTP  VBNS VSS   VSS  sg13_hv_nmos w=20u  l=10u ng=5
xm13  OUTN  VBNS VSS   VSS  sg13_hv_nmos w=20u  l=10u ng=5

* ----------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------
* 1 pF each, nulling resistor about 3 kohm
xcc1  X1N   zp   cap_cmim w=25.8u l=25.8u
xcc2  X1P   zn   cap_cmim w=25.8u l=25.8u
xrz1  zp    OUTP VSS rppd w=1u l=11u
xrz2  zn    OUTN VSS rppd w=1u l=11u

.ends ota
