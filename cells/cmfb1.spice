* ======================================================================
* cmfb1.spice  First-stage common-mode feedback
* ======================================================================

.subckt cmfb1 VDD VSS X1P X1N VREF1 LOADG VBN

* tails, one VBN unit each: 5 uA fast, 0.625 uA slow
xm0a  tla   VBN   VSS  VSS  sg13_hv_nmos w=8u  l=1u ng=1
xm0b  tlb   VBN   VSS  VSS  sg13_hv_nmos w=8u  l=1u ng=1
* sense pairs, X1 side to VDD
xm1a  VDD   X1P   tla  VSS  sg13_hv_nmos w=8u  l=1u ng=1
xm2a  LOADG VREF1 tla  VSS  sg13_hv_nmos w=8u  l=1u ng=1
xm1b  VDD   X1N   tlb  VSS  sg13_hv_nmos w=8u  l=1u ng=1
xm2b  LOADG VREF1 tlb  VSS  sg13_hv_nmos w=8u  l=1u ng=1
* diode, half of each load's controlled part
xm3   LOADG LOADG VDD  VDD  sg13_hv_pmos w=8u  l=1u ng=1
.ends cmfb1
