* nq_oai21_probe or-and-invert, a routing case
* =============================================================================
* tests/cases/layout/nq_oai21_probe.spice    or-and-invert probe
* =============================================================================

.subckt nq_oai21_probe Y A1 A2 B VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
XP0 Y A1 p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN0 n1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
.ends nq_oai21_probe
