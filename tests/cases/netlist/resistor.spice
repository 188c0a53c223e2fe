* resistor: inverter with a pull-down resistor line
.subckt resistor Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
R0 Y VSS 10k
.ends
