* floating_gate: buffer whose second stage gate is a misspelt net
.subckt floating_gate Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
XP0 x A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN0 x A VSS VSS sg13_lv_nmos w=740n l=130n
XP1 Y xx VDD VDD sg13_lv_pmos w=1.12u l=130n
XN1 Y x VSS VSS sg13_lv_nmos w=740n l=130n
.ends
