* good_ng: inverter with fingers given as ng
.subckt good_ng Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=130n ng=2
XN0 Y A VSS VSS sg13_lv_nmos w=1.6u l=130n ng=4
.ends
