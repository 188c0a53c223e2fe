* nq_mux2i_1 inverting two-input multiplexer, drive 1
* =============================================================================
* spice/nq_mux2i_1.spice    inverting 2:1 multiplexer of two gated inverters
* =============================================================================
* Widths follow the beta rule for sg13_lv: Wp/Wn = 1.12/0.74, the kit inverter's ratio, in each series stack and in the select inverter, every finger of a row at one width so that diffusion can be shared.

.subckt nq_mux2i_1 Y A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B

* select inverter
XP0 SN S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN0 SN S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* gated inverter of A0, on while S is low
XP1 p0 S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 Y A0 p0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 n0 SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 Y A0 n0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* gated inverter of A1, on while S is high
XP3 p1 SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4 Y A1 p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN3 n1 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends nq_mux2i_1
