* nq_nand2_probe two-input NAND, a routing case
.subckt nq_nand2_probe Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends nq_nand2_probe
