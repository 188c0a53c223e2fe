* rail_clash: NAND whose lower NMOS source is spelt gnd
.subckt rail_clash Y A B VDD VSS
*.PININFO Y:O A:I B:I VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130n
XN0 Y A net1 VSS sg13_lv_nmos w=740n l=130n
XN1 net1 B gnd VSS sg13_lv_nmos w=740n l=130n
.ends
