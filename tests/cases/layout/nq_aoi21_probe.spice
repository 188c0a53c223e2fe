* nq_aoi21_probe and-or-invert, a routing case
.subckt nq_aoi21_probe Y A1 A2 B VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
XP0 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN0 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends nq_aoi21_probe
