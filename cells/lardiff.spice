* ======================================================================
* lardiff.spice  Two-speed fully differential ADC driver, gain 2
* ======================================================================

.subckt lardiff VDD VSS VDDD INP INN OUTP OUTN VCM IREF MODE
xloops VDD VSS VDDD INP INN OUTP OUTN VCM IREF MODE OUTP OUTN sump sumn sump sumn OUTP OUTN loadg loadg lardiff_loops
.ends lardiff

* ----------------------------------------------------------------------
* Blocks and their wiring, with each loop brought out
* ----------------------------------------------------------------------
* The three feedback loops and the summing nodes have a pin on each side
* (YP and YN drive OUTP and OUTN, the network's summing nodes SUMP and
* SUMN reach the core at CSP and CSN, and so on), which lardiff ties
* together. The stability and model benches open them here, so they
* simulate this wiring and no copy of it.
.subckt lardiff_loops VDD VSS VDDD INP INN OUTP OUTN VCM IREF MODE YP YN SUMP SUMN CSP CSN SENP SENN LOADG LOADGO
xctrl VDD VSS VDDD MODE pgfix pvtop vbnf nrail mode_nf mode_ns ctrl
xbias VDD VSS IREF pgfix pvtop nrail mode_nf mode_ns vbn vbnc vbp vbnf vbns vref1 bias
xfb   INP INN SUMP SUMN OUTP OUTN VSS fbnet
xcore VDD VSS CSP CSN YP YN SENP SENN LOADG LOADGO VCM vbn vbnc vbp vbnf vbns vref1 core

* bias lines and outputs between the blocks
xw1   vbn   VSS cparasitic c=40f
xw2   vbp   VDD cparasitic c=40f
xw3   vbnf  VSS cparasitic c=40f
xw4   vref1 VSS cparasitic c=20f
xw5   OUTP  VSS cparasitic c=50f
xw6   OUTN  VSS cparasitic c=50f
xw7   vbnc  VSS cparasitic c=40f
xw8   vbns  VSS cparasitic c=40f
.ends lardiff_loops
