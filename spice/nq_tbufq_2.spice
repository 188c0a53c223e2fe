* nq_tbufq_2 break-before-make tri-state buffer, active-high enable
* =============================================================================
* spice/nq_tbufq_2.spice    break-before-make tri-state buffer, drive 2
* =============================================================================
* The output PMOS is driven by a NAND of A and EN, the output NMOS by a NOR of
* A and the inverted enable. Each predriver turns its output device off through
* a strong parallel pair and on through a weak series pair, so the device that
* is turning off always leads the one turning on.
*
* Each output device is two fingers with Z between them (ng=2), as in
* sg13g2_ebufn_2. Full-band output fingers close the poly rows at Z's column
* to every net but their own gates, so no other net can cross the output
* stage; at 0.56 and 0.37 um a finger the rows under, over and between them
* open. The output stage keeps the total widths of drive 2.
*
* The predrivers are 1.00 um (P) and 0.72 um (N), the widest fingers that stop
* short of the rail, so that the poly rows under and over the diffusion pass
* their gate ends while the gap between the rows stays about as narrow as at
* full band. At 1.12 and 0.74 um they sat at the rail and every order with
* the output at one end that was tried at 11 sites was proven unroutable; at
* 0.64 and 0.42 um the first placement (9 sites) left room for 612 poly pads
* and its first routing solve ended UNKNOWN at the work limit. All P
* predrivers have one width and all N predrivers another, so the ratio of each
* parallel pair to its series pair, which sets the break-before-make order,
* moves only with the ratio of P to N width (1.39 here, 1.51 at 1.12 and 0.74).

.subckt nq_tbufq_2 Z A EN VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B

* enable inverter
XP0 ENB EN VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1

* PMOS predriver: NAND of A and EN
XP1 PG A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP2 PG EN VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN1 PG A nd VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN2 nd EN VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1

* NMOS predriver: NOR of A and ENB
XP3 nr A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP4 NG ENB nr VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN3 NG A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN4 NG ENB VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1

* output stage, two fingers a device around Z
XP5 Z PG VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
XN5 Z NG VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2

.ends nq_tbufq_2
