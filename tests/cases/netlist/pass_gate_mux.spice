* pass_gate_mux: 2:1 multiplexer with A0 and A1 on transmission gates
.subckt pass_gate_mux Y A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B

* select inverter
XP0 SB S VDD VDD sg13_lv_pmos w=1.12u l=130n
XN0 SB S VSS VSS sg13_lv_nmos w=740n l=130n

* transmission gates
XP1 m SB A0 VDD sg13_lv_pmos w=1.12u l=130n
XN1 m S A0 VSS sg13_lv_nmos w=740n l=130n
XP2 m S A1 VDD sg13_lv_pmos w=1.12u l=130n
XN2 m SB A1 VSS sg13_lv_nmos w=740n l=130n

* output inverter
XP3 Y m VDD VDD sg13_lv_pmos w=1.12u l=130n
XN3 Y m VSS VSS sg13_lv_nmos w=740n l=130n
.ends
