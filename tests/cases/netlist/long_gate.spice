* long_gate: weak keeper with its feedback pair at l = 0.70 um
.subckt long_gate Z VDD VSS
*.PININFO Z:B VDD:B VSS:B

* sense inverter
XP0 fb Z VDD VDD sg13_lv_pmos w=600n l=130n
XN0 fb Z VSS VSS sg13_lv_nmos w=400n l=130n

* weak feedback
XP1 Z fb VDD VDD sg13_lv_pmos w=300n l=700n
XN1 Z fb VSS VSS sg13_lv_nmos w=300n l=700n
.ends
