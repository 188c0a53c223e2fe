* two_subckt: two cells in one file
.subckt inv_a Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
.ends
.subckt inv_b Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
.ends
