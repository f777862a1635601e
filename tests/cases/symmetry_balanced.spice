* symmetry_balanced.spice  Small extraction whose pairs are balanced
.subckt tiny VDD VSS SUMP SUMN OUTP OUTN DR
X0 OUTP SUMP VSS VSS sg13_hv_nmos w=1u l=1u
X1 OUTN SUMN VSS VSS sg13_hv_nmos w=1u l=1u
xiso0 SUMP VDD VSS isolbox w=1u l=1u
C0 SUMP VSS 10f
C1 SUMN VSS 10f
C2 SUMP VBN 3f
C3 SUMN VBN 0.003p
C4 SUMP OUTP 2f
C5 SUMN OUTN 2e-15
C6 SUMP OUTN 0.5f
C7 SUMN OUTP 500a
C8 OUTP VDD 20f
C9 OUTN VDD 20.9f
C10 SUMP SUMN 4f
C11 OUTP DR 0.6f
C12 OUTN DR 0.1f
C13 SUMP VBP 15f
C14 SUMN
+ VBP 16.2f
R0 VBN 0 1e15
.ends tiny
