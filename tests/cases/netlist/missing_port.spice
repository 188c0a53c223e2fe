* missing_port: inverter whose port list lacks VSS
.subckt missing_port Y A VDD
*.PININFO Y:O A:I VDD:B
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
.ends
