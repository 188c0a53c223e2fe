* good_nand2: two-input NAND, no fault
.SUBCKT good_nand2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n   $ pull-up A
MP1 Y B VDD VDD SG13_LV_PMOS W=1.12e-6 L=0.13u ; pull-up B
XN0 Y A net1 VSS sg13_lv_nmos
+ w=740.00n l=130.00n ng=1
XN1 net1 B VSS VSS sg13_lv_nmos w = 740n l = 130n
.ENDS good_nand2
