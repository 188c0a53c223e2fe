* short_length: inverter with a PMOS length below Gat.a
.subckt short_length Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=120n
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
.ends
