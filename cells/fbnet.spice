* ======================================================================
* fbnet.spice  Gain-of-2 rppd feedback network with lead capacitors
* ======================================================================

.subckt fbnet INP INN SUMP SUMN OUTP OUTN VSS

* ----------------------------------------------------------------------
* Input side, 75 kohm and 2 pF
* ----------------------------------------------------------------------
* Cs is two units of the Cf capacitor so that Rin Cs = Rf Cf tracks.
* Every MIM has its top plate on the summing node and its bottom plate,
* with its substrate capacitance, on the driven input or output.
xrinp INP  SUMP VSS rppd     w=0.5u  l=144u
xrinn INN  SUMN VSS rppd     w=0.5u  l=144u
xcsp1 SUMP INP      cap_cmim w=25.8u l=25.8u
xcsp2 SUMP INP      cap_cmim w=25.8u l=25.8u
xcsn1 SUMN INN      cap_cmim w=25.8u l=25.8u
xcsn2 SUMN INN      cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------
* Feedback side, 150 kohm and 1 pF
* ----------------------------------------------------------------------
* Rf keeps the slow-mode load current near 3 uA peak
xrfp  SUMP OUTN VSS rppd     w=0.5u  l=288u
xrfn  SUMN OUTP VSS rppd     w=0.5u  l=288u
xcfp  SUMP OUTN     cap_cmim w=25.8u l=25.8u
xcfn  SUMN OUTP     cap_cmim w=25.8u l=25.8u

xw1   SUMP VSS cparasitic c=20f
xw2   SUMN VSS cparasitic c=20f
.ends fbnet
