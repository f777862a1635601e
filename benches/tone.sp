lardiff tone bench, 1.6 Vpp differential at 100 kHz into 2 pF a side

* ======================================================================
* tone.sp  Large-signal tone record for the harmonic measurement
* ======================================================================

.include benches/harness.spice
.param amp=0.2
.include cells/lardiff.spice
.include cells/core.spice
.include cells/bias.spice
.include cells/ctrl.spice
.include cells/fbnet.spice

xdut   vdd 0 vddd inp inn outp outn vcm iref mode lardiff

* ----------------------------------------------------------------------
* One period to settle, three to analyse
* ----------------------------------------------------------------------
.control
save v(outp) v(outn) v(inp) v(inn)
tran 10n 40u 0 10n
linearize v(outp) v(outn) v(inp) v(inn)
write tone.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
