* buffer, extracted from buffer.gds by Magic
.subckt buffer VDD VSS IN OUT
X0 a_120_340# IN VSS VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=10u pre_layout=0
X1 OUT a_120_340# VDD VDD sg13_hv_pmos ad=0.2125p pd=1.93u as=0.11875p ps=1.005u w=0.625u l=0.5u pre_layout=0
X2 a_120_340# VDD w_5_5# rppd l=10u w=1u
C0 a_120_340# VSS 1.5f
C1 OUT IN 0.2f
Rfloat0 w_5_5# 0 1e15
.ends
