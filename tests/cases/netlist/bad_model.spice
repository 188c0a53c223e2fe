* bad_model: inverter with a high-voltage NMOS
.subckt bad_model Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN0 Y A VSS VSS sg13_hv_nmos w=740n l=450n
.ends
