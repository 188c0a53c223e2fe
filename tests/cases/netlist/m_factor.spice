* m_factor: inverter with m=1 on the NMOS
.subckt m_factor Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN0 Y A VSS VSS sg13_lv_nmos m=1 w=740n l=130n
.ends
