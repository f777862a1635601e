* ======================================================================
* modelbench_cells.spice  Cells netlist for the block removal tests
* ======================================================================

.subckt fbnet INP INN SUMP SUMN OUTP OUTN VSS
R0 INP SUMP 75k
R1 SUMP OUTN 150k
R2 INN SUMN 75k
R3 SUMN OUTP 150k
.ends fbnet

.subckt core VDD VSS SUMP SUMN OUTP OUTN SENP SENN LOADG LOADGO VCM VBN VBNC VBP VBNF VBNS VREF1
X0 OUTN VBNS VSS VSS sg13_hv_nmos w=4u l=10u
X1 OUTP VBNS VSS VSS sg13_hv_nmos w=4u
+ l=10u
C0 OUTP VSS 12.5f
.ends core

.subckt corebias VDD VSS VBN
R0 VDD VBN 100k
X0 VBN VBN VSS VSS sg13_hv_nmos w=2u l=2u
.ends corebias

.subckt bias VDD VSS VDDD IREF MODE VBN VBNC VBP VBNF VBNS VREF1
X0 VBN VBN VSS VSS sg13_hv_nmos w=2u l=2u
R0 IREF VBN 1k
.ends bias
