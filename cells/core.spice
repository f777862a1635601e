* ======================================================================
* core.spice  Drawn core: OTA, first-stage CMFB and DDA
* ======================================================================

.subckt core VDD VSS SUMP SUMN OUTP OUTN SENP SENN LOADG LOADGO VCM VBN VBNC VBP VBNF VBNS VREF1

* The DDA's sense gates (SENP, SENN) and the first-stage load gates
* (LOADGO) have their own pins, which the top cell ties to OUTP, OUTN and
* LOADG. The stability bench opens the output and first-stage common-mode
* loops there, since the extracted core cannot be cut inside.
xota  VDD VSS SUMP SUMN x1p x1n OUTP OUTN LOADGO VBN VBNC VBP VBNF VBNS ota
xcm1  VDD VSS x1p x1n VREF1 LOADG VBN cmfb1
xdda  VDD VSS OUTP OUTN SENP SENN VCM VBNF dda
.ends core
