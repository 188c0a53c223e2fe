* fold_nmos: inverter whose NMOS is wider than the N band
.subckt fold_nmos Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN0 Y A VSS VSS sg13_lv_nmos w=1.6u l=130n
.ends
