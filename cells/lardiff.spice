* ======================================================================
* lardiff.spice  Two-speed fully differential ADC driver, gain 2
* ======================================================================

.subckt lardiff VDD VSS VDDD INP INN OUTP OUTN VCM IREF MODE

xbias VDD VSS VDDD IREF MODE vbn vbnc vbp vbnf vbns vref1 bias
xfb   INP INN sump sumn OUTP OUTN VSS fbnet
xcore VDD VSS sump sumn OUTP OUTN OUTP OUTN loadg loadg VCM vbn vbnc vbp vbnf vbns vref1 core

* bias lines and the summing nodes between the blocks
xw1   vbn   VSS cparasitic c=40f
xw2   vbp   VDD cparasitic c=40f
xw3   vbnf  VSS cparasitic c=40f
xw4   vref1 VSS cparasitic c=20f
xw5   OUTP  VSS cparasitic c=50f
xw6   OUTN  VSS cparasitic c=50f
xw7   vbnc  VSS cparasitic c=40f
xw8   vbns  VSS cparasitic c=40f
.ends lardiff
