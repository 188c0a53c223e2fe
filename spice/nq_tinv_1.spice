* nq_tinv_1 tri-state inverter, active-high enable
* =============================================================================
* spice/nq_tinv_1.spice    tri-state inverter, drive 1
* =============================================================================
* Widths follow the beta rule for sg13_lv: Wp/Wn = 1.12/0.74, the ratio of the kit's inverter, with every finger of a row at one width so diffusion can be shared.

.subckt nq_tinv_1 Z A EN VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B

* enable inverter
XP0 ENB EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* output stack
XP1 p1 ENB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 Z A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 n1 EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 Z A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends nq_tinv_1
