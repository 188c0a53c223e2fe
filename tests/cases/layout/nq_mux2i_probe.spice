* nq_mux2i_probe inverting two-input multiplexer of gated inverters, a routing case
* =============================================================================
* tests/cases/layout/nq_mux2i_probe.spice    inverting two-input multiplexer probe
* =============================================================================

.subckt nq_mux2i_probe Y A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
XP0 SN S VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN0 SN S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 p0 S VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 Y A0 p0 VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 n0 SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 Y A0 n0 VSS sg13_lv_nmos w=0.74u l=0.13u
XP3 p1 SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP4 Y A1 p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN3 n1 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN4 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
.ends nq_mux2i_probe
