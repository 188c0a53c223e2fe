* two inverters sharing an input, whose gates stand one contacted pitch apart
.subckt nq_inv2_probe Y0 Y1 A VDD VSS
*.PININFO A:I Y0:O Y1:O VDD:B VSS:B
XP0 Y0 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN0 Y0 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 Y1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 Y1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends nq_inv2_probe
