* nq_tinv2_probe tri-state inverter of drive 2 in two fingers, a routing case
* =============================================================================
* tests/cases/layout/nq_tinv2_probe.spice    tri-state inverter probe, drive 2
* =============================================================================

.subckt nq_tinv2_probe Z A EN VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
XP0 ENB EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 p1 ENB VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
XP2 Z A p1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
XN1 n1 EN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XN2 Z A n1 VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
.ends nq_tinv2_probe
