* nq_inv3_probe inverter in three fingers, a retry case
.subckt nq_inv3_probe Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=3
XN0 Y A VSS VSS sg13_lv_nmos w=2.22u l=0.13u ng=3
.ends nq_inv3_probe
