* nq_stage_probe output stage of nq_tbufq_2, two fingers a device around Z
* =============================================================================
* tests/cases/layout/nq_stage_probe.spice    output stage probe, ng=2
* =============================================================================

.subckt nq_stage_probe Z PG NG VDD VSS
*.PININFO PG:I NG:I Z:O VDD:B VSS:B
XP0 Z PG VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
XN0 Z NG VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2
.ends nq_stage_probe
