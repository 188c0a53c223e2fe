* no_pininfo: inverter without a *.PININFO line
.subckt no_pininfo Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
.ends
