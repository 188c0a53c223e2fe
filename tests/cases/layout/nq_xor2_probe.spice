* nq_xor2_probe static exclusive OR with its input inverters, a routing case
* =============================================================================
* tests/cases/layout/nq_xor2_probe.spice    static exclusive OR probe
* =============================================================================

.subckt nq_xor2_probe Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XP0 AN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN0 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 BN B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 BN B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP2 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP3 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP4 Y AN p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XP5 Y BN p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN3 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN4 Y AN n2 VSS sg13_lv_nmos w=0.74u l=0.13u
XN5 n2 BN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends nq_xor2_probe
