* nq_nor2_probe two-input NOR, a routing case
.subckt nq_nor2_probe Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XP0 Y A p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends nq_nor2_probe
