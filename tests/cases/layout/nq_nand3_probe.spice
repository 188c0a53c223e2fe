* nq_nand3_probe three-input NAND, a routing case
* =============================================================================
* tests/cases/layout/nq_nand3_probe.spice    three-input NAND probe
* =============================================================================

.subckt nq_nand3_probe Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 n1 B n2 VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 n2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends nq_nand3_probe
