* unused_port: inverter with a port B that no device touches
.subckt unused_port Y A B VDD VSS
*.PININFO Y:O A:I B:I VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
.ends
