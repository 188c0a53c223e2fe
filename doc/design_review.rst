..
   ============================================================================
   doc/design_review.rst    design review record of the nq library
   ============================================================================

==============================
nq library: design review
==============================

nuthatch builds each nq cell from its SPICE netlist in four steps: the netlist reader, placement of the gate columns with their poly contact row, routing in poly and Metal1 on a grid, and the klayout.db writer, followed by extraction, characterisation and the noise benches. This record keeps the faults that reviews of that design showed, each with its failing case, severity, fix and the test or run that covers it. A row whose test comes with a cell or part not built yet names that part, and the part stands in signoff/pending.

1. Review of the plan
=====================

The plan was broken before any design work by working concrete cases through it. Its fixes are all in the architecture (nuthatch: architecture of the nq cell library). The table below keeps each finding in the order of the review, Design review of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Shoot-through taken as the lesser of two currents at the output node counts junction and gate-drain charge. An sg13g2_ebufn_2 pair that never overlaps read 2.2 to 3.0 fC at 20 fF, and tying the predriver gates hardly moved the figure.
     - blocker
     - Shoot-through is the PSP channel current (ids) of the output devices, the lesser of the PMOS and NMOS sums, counted from VDD toward VSS only. Limits of 0.1 fC and 0.2 fC.
     - benches/noise.py takes the PSP ids of the output devices that it finds in the extracted netlist, each counted only while the voltage across it drives current from VDD toward VSS. tests/test_crosscheck.py runs the bench's sequence on the schematic of nq_tinv_1 in a deck with the probes written by name, and its shoot-through, energy, peak current and mean delay agree with the bench's within 5 %; ``test_tied_figure_against_named_probes`` does the same on the tied-gate copy of nq_tbufq_2. noise_nq_tbufq_2 holds tbufq_2_shoot_through on the extracted netlist, and the fault tbufq_tied fails it at every corner. In ``signoff run signoff/nq.toml`` on 2026-12-24 (section 12) nq_tbufq_2 gave 0.0004, 0.0027 and 0.0002 fC at the typical, slow and fast corners, its tied copy 1.69, 0.45 and 5.25 fC, and sg13g2_ebufn_2 0.0071, 0.0187 and 0.0079 fC.
   * - 2
     - Series gates at 0.31 um with straight poly and one contact row put the 0.30 um pads 0.01 um apart, so routing was infeasible, and a retry packed the columns the same way.
     - blocker
     - Placement models the contact row: pads on the gate or on a stub outside Activ, 0.48 um pad pitch, a clear passage where a strap joins N and P diffusion. A routing failure widens the gap where it failed.
     - nq_tinv_1, whose three pads all stand on stubs, passes ``signoff`` drc and lvs; tests/test_layout.py checks its GDS. nq_tbufq_2 and nq_mux2i_1 are not built yet (pending).
   * - 3
     - Bands taken as the widest over all shipped cells put N diffusion at y 1.79 inside the NWell (a flip-flop) and left 0.115 um for a poly contact that needs 0.44 um.
     - major
     - Bands are measured from combinational cells whose NWell edge is straight at 1.75 um, and checked against NW.d, NW.c and Cnt.a + 2 Cnt.e.
     - tests/test_template.py measures the kit cells again, compares with the template and checks the bands, with one grid step past each limit failing. The measured bands stand exactly at NW.d (N top 1.44 um) and NW.c (P bottom 2.06 um).
   * - 4
     - A wire or pin on track 1 or 8 comes 0.12 um from a 0.44 um rail (M1.b, M1.e), and a pin at i = 0 or W crosses the cell side.
     - major
     - Signal tracks 2 to 7 only, spacing from real shape extents with the rails, pins at 1 <= i <= W - 1.
     - ``test_pins_sit_on_track_crossings`` and the pin-check cases; ``signoff`` drc, lef and abutment pass on nq_tinv_1.
   * - 5
     - Stages wrote the committed lef/, lib/ and verilog/ directly, so the rebuilt check compared files with themselves.
     - major
     - Every stage writes under build/, ``make views`` copies, and [[rebuilt]] holds the committed views to build/.
     - ``signoff`` rebuilt on lef/, lib/ and verilog/, which passes for nq_tinv_1 at its three corners. A run with a stale committed view has not been made, because it would test the command's own check.
   * - 6
     - Characterising every side state of nq_mux4i_1 at the slow corner takes about 3,100 transients, some 31 minutes, against a 15 minute budget.
     - major
     - Side states run at one grid point and the table only in the slowest. Characterisation budget of 22 minutes on two cores.
     - The characteriser runs every side state at 0.1 ns and 10 fF and sweeps each table in the slowest, and ``signoff`` arcs holds the delays to that state. ``make benchmark`` reports the time per corner. Not built yet: the timed slow-corner characterisation of the extracted nq_mux4i_1 (pending as brief:char_budget).
   * - 7
     - In Icarus the kit's sg13g2_sighold holds nothing unless DISPLAY_HOLD is defined, so the block testbench sees z.
     - minor
     - The testbench is compiled with -DDISPLAY_HOLD while that cell stands in.
     - Not built yet: the block testbench with every enable off (pending as brief:block_testbench).
   * - 8
     - An ordinary mux2 with a 0.6 times output stage meets both nq_mux2q_2 rows without any slew limiting.
     - minor
     - Row mux2q_2_drive: delay at 80 fF at most 1.1 times that of sg13g2_mux2_2.
     - Not built yet: noise_nq_mux2q_2 at three corners (pending with nq_mux2q_2).
   * - 9
     - In a 2:1 multiplexer of two transmission gates, A0 = 1, A1 = 0 and S switching short A0 to A1 through about 6 kohm. The input sources carry the current, so no bench of the cell sees it.
     - major
     - Every input pin drives gates only. Netlists carry ``*.PININFO``, the reader refuses an input pin on a source or drain, and the noise bench checks both extracted netlists the same way.
     - tests/cases/netlist/pass_gate_mux.spice fails in ``test_error_case``, and ``test_input_pin_on_drain``. The noise bench reads both extracted netlists and stops on an input pin at a source or drain (``test_input_pin_on_a_source_fails``). Not built yet: nq_mux2i_1's noise rows (pending with that cell).
   * - 10
     - Placement of a 26-device 4:1 multiplexer reached only FEASIBLE at a work limit of 20, and proved 16 sites only after 241 s.
     - major
     - Placement on channel-connected groups, with the fingers of one device kept in order.
     - Fingers in order: ``test_fingers_of_a_device_in_order``. Not built yet: group placement and the test that places nq_mux4i_1 OPTIMAL (pending as brief:group_placement).
   * - 11
     - The routing model banned any two close shapes unless a filler joined them, so a poly wire near a gate or two Metal1 wires at a right angle could never be used, and every cell but an inverter was infeasible.
     - blocker
     - Spacing holds between different nets. Two close shapes of one net touch along their whole facing length or are filled.
     - ``test_nand2_routes``, ``test_nor2_routes`` and nq_tinv_1 routed in tests/test_layout.py; ``signoff`` drc on nq_tinv_1.
   * - 12
     - A 0.31 by 0.30 um pad Metal1 came within 0.16 um of the N-side straps (M1.b 0.18 um) and ruled out every pad.
     - major
     - The pad Metal1 is the contact's least enclosure, 0.26 by 0.16 um.
     - As for 11.
   * - 13
     - A pad with a pin on it is one Metal1 piece of 0.061 um2, under M1.d (0.09 um2).
     - blocker
     - M1.d is in the rule table, the router counts each piece's area, and a pin near a lone pad takes a track wire.
     - ``test_metal1_pieces_hold_least_area`` on nq_tinv_1 and the probe cells; ``signoff`` drc.
   * - 14
     - A stub pad 0.305 um from its gate's centre leaves two Gat.b notches on one poly polygon.
     - major
     - A stub pad is flush with its gate (0.215 um) or at least Gat.b from it.
     - ``test_spacing_check_finds_a_pad_notch`` and ``test_drawn_gate_is_clean``, which run klayout.db's space check at Gat.b; ``signoff`` drc.
   * - 15
     - Channel-connected groups kept together inside one model still stopped at FEASIBLE after 45.5 s on the 4:1 multiplexer, while its largest group alone placed OPTIMAL in 1.4 s.
     - major
     - Each group is placed alone, and a second model orders the groups as fixed, mirrorable blocks.
     - Not built yet: as for 10 (pending as brief:group_placement).
   * - 16
     - CP-SAT's sufficient assumptions named all six signal nets of the packed tri-state inverter, and widening by slot index moved with a mirrored stack.
     - major
     - The core is reduced one net at a time, and a widening is tied to the fingers on either side of the gap.
     - ``test_first_placement_fails_then_routes``, ``test_widening_follows_fingers`` and ``test_ranked_gaps_order``.
   * - 17
     - Every gate is drawn 0.13 um long whatever the netlist says, so a keeper with a 0.70 um feedback pair would be five times too strong and fail LVS.
     - major
     - Each finger carries its length, and the reader refuses any length other than Gat.a until placement and the writer draw it.
     - tests/cases/netlist/long_gate.spice fails in ``test_error_case``. Not built yet: nq_keep_1 with its LVS and hold and overdrive rows (pending with nq_keep_1).

2. Second reading of the plan
=============================

A later reading of the plan raised one case, which held for the plan as it stood, because the plan left the multiplexer topology open. No simulation was run, because no multiplexer is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The smallest nq_mux2i_1, two transmission gates and an inverter, passes current from the driver of A0 to the driver of A1 while S switches, and that current flows in neither the cell's VDD pin nor its output devices.
     - major
     - As for 9: the multiplexers are built from gated inverters, and the reader refuses an input pin on a source or drain.
     - The reader case of 9, and ``tests/test_mux.py`` on the extracted nq_mux2i_1 at the typical corner with A0 high and A1 low: while S rises, A0 and A1 draw 1.59 and 1.71 fC and S 7.80 fC; while it falls, 1.60, 1.69 and 7.82 fC; the gate charges C * VDD from the typical Liberty are 3.03, 3.06 and 8.28 fC (section 14).

3. Rule-table fault
===================

The planted fault lowers Gat.b in the rule table from 0.18 um to 0.175 um. Gat.b sets a drawn distance in nq_tinv_1: the A pad and the ENB pad stand exactly 0.18 um from the gates to their right, which ``test_fault_rule_sets_a_drawn_space`` measures in the GDS. In the patched copy of the first router, four spaces around the split EN/ENB column were drawn at 0.175 um (those two, the EN pad beside its own gate and the EN poly under the ENB pad), and the kit's DRC reported Gat.b. Since the Metal1 rows of section 8 the patched copy has seven edge pairs under Gat.b, between pads and stubs and the gates beside them. ``signoff``'s faults check does not credit the catch, because it names the failing DRC item nq_tinv_1/Gat.b and the passing one nq_tinv_1, so the fault stands in signoff/pending with a tool: reason, and ``test_rule_spacing_fault_draws_below_gat_b`` builds the patched copy and counts its spaces under the kit's Gat.b.

4. Layout path
==============

The layout path places the fingers of each row together with one poly contact pad for every gate net, then routes poly stubs, contact cuts, Metal1 wires and pins on a grid of the contact, pad and Metal2 track columns. These parts of it go beyond the architecture as it was first reviewed:

- every diffusion contact keeps one cut and may add the others, so that a wire can pass a strap that stops short
- placement fixes one pad for each gate net, keeps it 0.395 um from other gates and 0.48 um from other pads, keeps a Metal2 crossing free near each input's pad, and keeps other pads out of the Metal1 passage of each net that joins N and P diffusion
- when routing is proven infeasible, the three gaps that hold most nets of the reduced conflict are each tried with one Metal1 pitch added, and the first that routes is kept

The change was reviewed after its first commit, apart from the work that made it. Each case below was worked on the synthesiser with the kit's DRC and LVS through ``signoff``.

4.1 Findings
------------

The table below lists each fault that the review of the layout path showed, with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Two shapes that share only an edge were taken as joined. On a two-input NOR two poly stubs met along 0.02 um (Gat.a at 0.885, 1.69), and on a two-input NAND a strap met a pin along 0.095 um (M1.a at 0.855, 2.197).
     - blocker
     - Shapes that meet along an edge shorter than the least width are never used together, except a pad flush beside its own gate, which takes its stub as well.
     - ``test_drawn_cell_is_clean`` on the NAND, the NOR and nq_tinv_1, ``test_probe_invariants`` on every probe; ``signoff`` drc on nq_tinv_1 and the probes.
   * - L2
     - A VSS contact cut down to its one kept cut still ended at y 1.03 um in the 0.74 um N band, 0.15 um from a track 3 wire, so no wire could pass it. An and-or-invert cell stayed infeasible at 8 sites.
     - major
     - A rail contact's cuts start Cnt.c from the band edge on the rail side, so the kept cut ends at y 0.98 um.
     - ``test_aoi21_probe_at_kit_width``, which passes since the router of section 6.
   * - L3
     - The fingers of one device could change places, so a widening tied to two fingers of a three-finger inverter was dodged by swapping them.
     - major
     - The fingers of one device are kept in order, as the architecture states.
     - ``test_fingers_of_a_device_in_order``, ``test_widening_follows_fingers``.
   * - L4
     - Synthesis took 64 s for nq_tinv_1 and 35 s for a two-input NAND, against 3 minutes for nine cells. Most of it went on reducing conflicts of placements that could not route.
     - major
     - Contact columns take precedence over Metal2 track columns, pins stand on every crossing, and placement keeps a pin crossing free near each input. nq_tinv_1, the NAND and the NOR now route at the first placement.
     - ``make benchmark``; the budget for nine cells stands in signoff/pending until all nine exist.
   * - L5
     - A 2:1 multiplexer of one select inverter and two gated inverters found no layout after four widenings.
     - blocker for nq_mux2i_1
     - None yet. The cell is built with its own issue.
     - nq_mux2i_1 through ``signoff`` drc and lvs when it lands.
   * - L6
     - Placement kept a pad clear of the gates of other nets only. Two inverters that share an input put the A pad flush beside one gate and 0.08 um from the other, where the stub joining them leaves a notch, so the router refused the pad and A could not route.
     - major
     - A pad stands on a gate of its own net, flush beside it, or a poly space clear of it, as for any other gate.
     - ``test_probe_invariants`` and the probes' drc and lvs on tests/cases/layout/nq_inv2_probe.spice, now that pads are chosen by the router (section 6).

One cut in place of two adds about 8.5 ohm on a 0.74 um device (17 ohm a cut in the kit's typical extraction rules). A probe deck of nq_tinv_1 at 10 fF with one cut on all four output-path contacts, which is not kept in the repository, moved the typical delays by under 0.3 ps, so the change was kept. The Liberty of nq_tinv_1 will be characterised on the extracted netlist, which holds the cuts as drawn.

4.2 Why the packed tri-state inverter could not route
-----------------------------------------------------

The placement of the first model put nq_tinv_1 in 4 sites, with the P gate of ENB and the N gate of EN in one column between the A gate at 0.31 um and the EN gate at 0.51 um. A pad on the ENB gate overlaps the end of the EN gate below it, and a pad beside it lies within Gat.b of a neighbouring gate, so ENB had no pad. The input pins were also blocked, because a strap beside a Metal2 track column left no room for a pin. Modelling the pad row and the input pin crossings in placement removes both causes, and nq_tinv_1 routes at 6 sites. Section 6 replaced that model, and with the room that a split column keeps (finding 31) nq_tinv_1 routes at its first placement, in 5 sites.

5. Noise bench and the first nq_tbufq_2
=======================================

5.1 Direction of the channel current
------------------------------------

The PSP model's ``ids`` is the size of the channel current, whichever way it flows. A probe of one sg13_lv_pmos and one sg13_lv_nmos whose drain and source voltages were swapped half way through gave the same positive ``ids`` before and after. The bench therefore takes the direction from the voltage across each output device, and counts a PMOS only while its far end is above the output and an NMOS only while the output is above its far end. ``test_current_from_vss_towards_vdd_is_not_counted`` covers the rule.

With the rule, the bench gives sg13g2_ebufn_2 (extracted, 20 fF) 0.0071 fC typical, 0.0187 fC slow and 0.0079 fC fast. The same run with the rule left out gave 0.20 fC typical, which is close to the 0.28 to 0.66 fC of the plan's probe table, so that table most likely counted current in both directions. The binding limits of 0.1 fC and 0.2 fC were set from the table and are not changed here. The tied-gate copy of nq_tbufq_2 still exceeds 0.1 fC at every corner with the rule (5.2).

5.2 nq_tbufq_2 at schematic level
---------------------------------

spice/nq_tbufq_2.spice drives a 1.12 um output PMOS from a NAND of A and EN and a 0.74 um output NMOS from a NOR of A and the inverted enable. Each predriver turns its output device off through a parallel pair and on through a series pair. The output stage is not stacked, so it takes half the widths of the stacked stage of sg13g2_ebufn_2 for the same drive. The noise bench's code (``run_noise``) was run on the schematic beside the extracted sg13g2_ebufn_2 at 20 fF, with the kit's mos_tt, mos_ss and mos_ff models, and gave the figures below. These runs are not kept in the repository, and the figures are not yet those of an extracted layout.

.. list-table::
   :header-rows: 1

   * - corner
     - shoot-through (fC)
     - tied predriver gates (fC)
     - sg13g2_ebufn_2 (fC)
     - peak current ratio
     - delay ratio
   * - typ_1p20V_25C
     - 0.0004
     - 0.44
     - 0.0071
     - 0.99
     - 1.07
   * - slow_1p08V_125C
     - 0.0030
     - 0.18
     - 0.0187
     - 0.98
     - 1.10
   * - fast_1p32V_m40C
     - 0.0002
     - 1.32
     - 0.0079
     - 0.97
     - 1.06

The netlist now has 1.12 and 0.74 um predrivers and its output devices as two fingers each (ng=2, 0.56 and 0.37 um a finger, section 10). The same code was run again on that netlist, on its tied copy (NG renamed PG on every device, so the NAND and the NOR drive one net) and beside the same extracted sg13g2_ebufn_2, and gave the figures below. The same script first reproduced every figure of the table above from the netlist of that time. These runs are not kept in the repository either.

.. list-table::
   :header-rows: 1

   * - corner
     - shoot-through (fC)
     - tied predriver gates (fC)
     - sg13g2_ebufn_2 (fC)
     - peak current ratio
     - delay ratio
   * - typ_1p20V_25C
     - 0.0004
     - 0.72
     - 0.0071
     - 1.25
     - 0.97
   * - slow_1p08V_125C
     - 0.0027
     - 0.25
     - 0.0187
     - 1.67
     - 0.99
   * - fast_1p32V_m40C
     - 0.0002
     - 2.20
     - 0.0079
     - 1.03
     - 0.96

The binding limit of 0.1 fC holds at every corner with margin, and the tied copy exceeds it at every corner, least at the slow corner (0.25 fC). The peak current from VDD is now above the kit cell's, by 1.67 times at the slow corner. The wider predrivers cause it, not the two fingers: the netlist with one output finger a device and the same predrivers gave 1.25, 1.66 and 1.02. No binding row holds nq_tbufq_2's peak current, so it is only reported here. Splitting the output devices moved the delay ratio by about 0.02 and the slow shoot-through from 0.0030 to 0.0027 fC.

The predrivers are now 1.00 and 0.72 um, so that they stop short of the rail (section 11). The same code was run on 2026-12-24 on that netlist, on its tied copy made the same way and beside the same extracted sg13g2_ebufn_2, and gave the figures below. These runs are not kept in the repository.

.. list-table::
   :header-rows: 1

   * - corner
     - shoot-through (fC)
     - tied predriver gates (fC)
     - sg13g2_ebufn_2 (fC)
     - peak current ratio
     - delay ratio
   * - typ_1p20V_25C
     - 0.0004
     - 1.68
     - 0.0071
     - 1.15
     - 0.98
   * - slow_1p08V_125C
     - 0.0027
     - 0.45
     - 0.0187
     - 1.52
     - 0.99
   * - fast_1p32V_m40C
     - 0.0002
     - 5.25
     - 0.0079
     - 1.03
     - 0.96

The binding limit of 0.1 fC holds at every corner, and the tied copy exceeds it at every corner, least at the slow corner (0.45 fC). The peak current ratio is lower than with the 1.12 and 0.74 um predrivers but still above 1 at every corner, 1.52 at the slow corner. A copy with 1.00 and 0.66 um predrivers, which keeps the ratio of P to N width, gave the same shoot-through, 0.63, 0.22 and 1.93 fC tied, and peak ratios of 1.12, 1.49 and 1.03; it was not taken because its narrower N fingers widen the gap: its first try at 10 sites, before the output stage stood whole, had 639 pads and a 213 s spacing table, against 516 pads and 140 s with 0.72 um. These are schematic figures; section 12 gives the extracted ones.

Synthesis of the 12 devices found no layout. ``python -m nuthatch build spice/nq_tbufq_2.spice`` placed them in 10 sites with three columns whose P and N gates belong to different nets, and stopped after four widenings in 5 min 52 s with the conflict A, EN, ENB, NG, PG, Z, nd, nr. Routing A, EN or ENB alone was infeasible too, which led to finding L6. With L6 fixed, the build still stops after four widenings (6 min 17 s, same conflict), and A, EN and ENB are each still infeasible alone. A search for the least set of spacing constraints behind A alone named the poly rows under and over the diffusion, which cannot pass the 0.74 um NMOS and 1.12 um PMOS output gates (the NG gate reaches down to 0.52 um, 0.17 um from the lower row), and the PG straps at the right end, which close the Metal1 ways out of the far A gate. A probe that let a net with several gate columns take a pad beside each of them made EN and ENB routable alone, but not A, and it changed the routing of nq_tinv_1 and failed two tests, so it was not kept. A netlist with both output devices folded into two fingers of the predrivers' widths (0.64 and 0.42 um), which keeps the poly rows clear, stopped in placement at FEASIBLE within the work limit (40 s), the size at which finding 10 expects placement by channel-connected groups. These probes are not kept in the repository. nq_tbufq_2 therefore waits on routing of cells of this size, the same weakness as finding L5.

6. Routing that chooses pads and pins
=====================================

Placement now orders the fingers and fixes the gate and contact columns only. Routing decides every pad, stub, extra contact cut, Metal1 wire and pin on a grid of GatPoly and Metal1 nodes. The grid has its own module (nuthatch/graph.py), the spacing table of node pairs another (nuthatch/spacing.py) and the CP-SAT model of net assignment and flow a third (nuthatch/flow.py). Fingers stand toward the rails, and poly rows are laid both at the pitch of the contact row and at Gat.d from each diffusion edge, so that a pad may stand anywhere in the gap that the fingers leave.

The table below lists the findings of the probes of the earlier layout path (18 to 22), of the review of the rewritten plan (23 to 27) and of the review of the finger position (28 to 31), each with the fix as built and the test or run that covers it. The figures of the probe cells come from ``tests/benchmark_synthesis.py`` run on this change, and the drc and lvs results from ``signoff run signoff/probes.toml --only drc,lvs,lef``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - One pad was fixed for each gate net, so every other gate column of the net had to reach it in poly, and the poly rows under and over the diffusion cannot pass a 0.74 um N or 1.12 um P gate.
     - blocker
     - A pad may stand on any poly node of the gap or of a track where its poly keeps Gat.d and its cut Cnt.e from the diffusion. A net may use several and join them in Metal1.
     - ``test_split_column_routed_to_two_nets`` on nq_tinv_1, ``test_probe_invariants`` and the probes' drc and lvs. nq_tbufq_2 is built with the next issue.
   * - 19
     - Pins were via patches on crossings reserved by placement, and any two input pins of the and-or-invert made it infeasible at 5 sites.
     - blocker
     - A pin is a node at each crossing of a signal track and a Metal2 column, in both orientations of the Via1 landing, and the flow of each port ends at exactly one of them.
     - ``test_pins_chosen_at_crossings``; ``test_aoi21_probe_at_kit_width`` (5 sites).
   * - 20
     - The pad's Metal1 (0.26 by 0.16 um) needed a wire for M1.d, which crowded the tracks of the nets joining N and P diffusion.
     - major
     - A tall pad (0.26 by 0.35 um) meets M1.d alone. The same pad turned on its side (0.35 by 0.26 um) was added, because the tall one blocks both neighbouring tracks at a track height. The short pad takes the rest of its area from the items that touch it, the largest on each side counting.
     - ``check_metal_area`` in ``test_drawn_cell_is_clean`` and ``test_probe_invariants``; the probes' drc.
   * - 21
     - The N and P stubs of a split column ran 0.10 um apart.
     - major
     - Each gate ends Gat.c past its finger, and a reach edge joins each end to the nearest poly row beyond it, so the two stubs of a split column stop at their own fingers.
     - ``test_split_column_routed_to_two_nets`` (EN and ENB of nq_tinv_1).
   * - 22
     - A routing that ended FEASIBLE at its work limit stopped the synthesis.
     - major
     - The first solve has no objective. The shortening solve starts from it and replaces it only when OPTIMAL.
     - ``test_shortening_falls_back_when_not_optimal``.
   * - 23
     - Close nodes of one net had to be joined by an edge, which barred straight wires across merged columns 0.095 um apart.
     - blocker
     - A close pair of one net is legal only when a straight run, an L through the corner node, or one or two items covering the gap between them are used. Each such fill is one literal, shared by every pair that it serves.
     - ``test_neighbour_nodes_fill_with_their_wire``, ``test_straight_fill_lies_between_pair`` and ``test_gate_end_notch_has_no_fill`` in tests/test_route.py; the two-input probes routed.
   * - 24
     - A node given to a net that no flow passes through would be drawn as a piece under M1.d or Gat.e.
     - major
     - Before drawing, only items joined to a terminal of their net are kept.
     - ``test_islands_dropped``; ``check_metal_area`` and ``check_poly_area`` on every routed probe.
   * - 25
     - A cut in the model that orders the channel-connected groups cannot change a group's own order.
     - major
     - Not built here. The cut goes with the placement loop of the next issue, and the row stands in signoff/pending as brief:placement_cut.
     - The placement loop's tests when they land.
   * - 26
     - 180 units of solver work is not 3 minutes, and a core reduction cost one solve a net at every widening.
     - major
     - Each cell has a ledger of 60 units over every solve. A core is reduced on the model without net boxes, one net alone first.
     - ``test_spent_ledger_names_the_core``, ``test_spent_ledger_before_any_core``, ``test_ledger_counts_every_solve``; ``make benchmark``.
   * - 27
     - A wire of another net 0.36 um from a pin column passed the table and stood 0.135 um from the pin's landing.
     - major
     - A pin enters the spacing table at the size of its landing, and no column merge moves a Metal2 column.
     - ``test_pin_landing_decides_space`` and ``test_pin_close_where_wire_is_clear``; the probes' drc.
   * - 28
     - Every finger stood against the gap, which then held one pad row whatever the widths.
     - major
     - Fingers stand toward the rails, and the rows of the gap include those at Gat.d from each diffusion edge.
     - ``test_full_band_bars_node_beside_narrow_finger``; the probe cells routed. nq_tbufq_2 is built with the next issue.
   * - 29
     - At the rail side the rule-table fault could pass kit DRC, with a false patch comment.
     - major
     - The rebuilt nq_tinv_1 draws Gat.b at its minimum (section 3), and the patch comment says where.
     - ``test_fault_rule_sets_a_drawn_space`` and ``test_rule_spacing_fault_draws_below_gat_b``.
   * - 30
     - At the rail side every gate end stood 0.03 um from the poly row under or over the diffusion.
     - major
     - N Activ starts at 0.71 um and P Activ ends at 3.07 um, and fingers too wide for that (N over 0.73 um, P over 1.01 um) sit at the rail side.
     - ``test_narrow_fingers_clear_outer_rows``, ``test_finger_moves_to_rail_side`` and ``test_under_row_passes_narrow_gate_end``.
   * - 31
     - Room reserved for pads beside a split column of narrow fingers was not a lower bound.
     - minor
     - Placement keeps the pad pitch over the pad heights that its narrowest fingers leave. A P and an N gate of different nets either share a column or stand a poly pitch apart, and a shared column whose fingers leave less than 0.92 um between them (two pads at Gat.d and Cnt.e from the diffusion, Gat.b apart) keeps its neighbours 0.61 um away on both sides, for a pad flush beside it. nq_tinv_1 now routes at its first placement, in 5 sites where the earlier path took 6.
     - ``test_split_column_of_narrow_fingers_at_least_width``.

The probes were built by ``tests/benchmark_synthesis.py`` (``make benchmark``) on this change, one cell after another on the 2-core machine while a clean-clone CI ran beside it, and held to the kit's DRC and LVS by ``signoff run signoff/probes.toml --only drc,lvs,lef`` in that CI. The table below gives each cell's width against the kit cell of the same function, its tries and widenings, the solver work over all its solves and the wall time with graph building.

.. list-table::
   :header-rows: 1
   :widths: 18 16 8 8 10 8 8 24

   * - Cell
     - Kit cell (sites)
     - Sites
     - Tries
     - Widenings
     - Work
     - Time (s)
     - drc and lvs
   * - nq_tinv_1
     - sg13g2_einvn_2 (9)
     - 5
     - 1
     - 0
     - 6.1
     - 16
     - clean (signoff/nq.toml)
   * - two-finger inverter
     - sg13g2_inv_2 (4)
     - 4
     - 1
     - 0
     - 1.8
     - 7
     - clean
   * - three-finger inverter
     - none
     - 5
     - 1
     - 0
     - 6.6
     - 23
     - clean
   * - two-input NAND
     - sg13g2_nand2_1 (4)
     - 4
     - 2
     - 1
     - 5.7
     - 16
     - clean
   * - two-input NOR
     - sg13g2_nor2_1 (4)
     - 4
     - 1
     - 0
     - 1.0
     - 6
     - clean
   * - three-input NAND
     - sg13g2_nand3_1 (5)
     - 5
     - 2
     - 1
     - 22.4
     - 48
     - clean
   * - and-or-invert
     - sg13g2_a21oi_1 (5)
     - 5
     - 2
     - 1
     - 13.1
     - 38
     - clean
   * - or-and-invert
     - sg13g2_o21ai_1 (5)
     - 5
     - 2
     - 1
     - 17.4
     - 41
     - clean
   * - exclusive or
     - sg13g2_xor2_1 (8)
     - none
     - 4
     - 1
     - 60.7
     - 236
     - no layout, ledger spent
   * - tri-state inverter, drive 2
     - sg13g2_einvn_2 (9)
     - none
     - 6
     - 2
     - 60.1
     - 203
     - no layout, ledger spent
   * - gated-inverter multiplexer
     - sg13g2_mux2_1 (10)
     - none
     - 1
     - 0
     - 60.0
     - 109
     - no layout, ledger spent

The widenings of the NAND, the three-input NAND, the and-or-invert and the or-and-invert each moved a pair of fingers one Metal1 pitch apart inside the same width. The three cells without a layout stand in signoff/pending with their conflicts. In the exclusive or, net A alone is proven unroutable at the first placement (8 sites), because every pad that its N gate could reach stands within Gat.b of the B or BN gate or within M1.b of the Y or p1 strap. The tri-state inverter of drive 2 keeps the conflict Z, n1 at 8 sites, where Z lies between the two A fingers of each row, so n1 and p1 must cross it. The multiplexer's first placement (7 sites) is proven unroutable, and the ledger is spent while its conflict of nine nets is reduced. Section 7 gives the same probes under the placement loop, which places again with a cut before it widens.

A port whose pads are joined in poly can have Metal1 pieces that hold no pin. ``test_probe_invariants`` found one on the three-finger inverter probe, whose pin layer then held a piece with no Via1 landing. Only the pieces that hold the pin's landing are now drawn on Metal1.pin and listed under the LEF pin, and the others go under OBS. nq_tinv_1's GDS and LEF are unchanged by it.

7. The placement loop
=====================

Routing that is proven infeasible now leads back to placement, as section 8 of the architecture orders. The reduced conflict names a set of nets; the slots of both rows whose fingers carry one of them form an arrangement, and placement runs again at the same width with a cut that excludes that arrangement and its mirror image. After four cuts, or earlier when the cuts leave no placement, the gap that holds most nets of the last conflict gets one Metal1 pitch more, and the same tries follow at the width that the widened model needs. After four widenings the build fails and names the last conflict. Placement is still one model of the whole cell, so the cut goes into that model; the cut in each channel-connected group's model waits on placement by groups and stands in signoff/pending as brief:placement_cut.

7.1 Findings
------------

The table below lists the findings of the loop's first runs, each with the fix as built and the test or run that covers it. The runs were ``tests/benchmark_synthesis.py`` on the cells and probes, five to seven at a time on the 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Every try of the loop needs a reduced conflict, and a reduction that drops one net at a time from the model of every net spent the rest of the ledger on the multiplexer's first conflict of nine nets, before any cut.
     - major
     - A set of nets is solved on a model of its own items and flows. Such a model asks nothing of other nets' terminals, so it is looser than the whole, and a set that it proves unroutable is unroutable in the whole. A conflict is first reduced inside the net boxes, where proofs are cheap. When what is left routes without the boxes, the whole conflict is reduced again without them, with what was left first. Each reduction halves its candidates (QuickXplain) rather than dropping one net at a time. A new placement on which the last conflict still cannot route counts as unroutable with no routing of every net.
     - ``test_core_reduced_to_least_set`` (in both orders of the nets), ``test_core_of_one_net``, ``test_core_reduced_again_without_boxes``, ``test_undecided_set_is_not_a_core`` and ``test_last_core_decides_the_next_try``. In the benchmark runs the multiplexer's first conflict took 31.4 units on models of their own nets, dropping one net at a time without the boxes, then 23.6 when it was reduced inside the boxes first, and 8.1 with halving.
   * - 33
     - A cut on fingers by name can miss the mirror image. The fingers of one device are kept in order, so the mirrored order of a device's fingers is barred, and the same geometry stands with the fingers renamed.
     - major
     - A cut names each slot by what routing sees there: the gate net, the nets on either side and the width. The mirror image reverses each row and swaps the side nets. Placement may be given a fixed width, and a cut that names no slot is refused.
     - ``test_mirror_of_an_arrangement``, ``test_cut_excludes_arrangement_and_mirror`` (a cut on either image leaves neither), ``test_cut_keeps_other_fingers_free``, ``test_empty_cut_refused``, ``test_no_placement_left``, ``test_cut_placement_routes``.
   * - 34
     - The 0.64 and 0.42 um predrivers of nq_tbufq_2 left room for 612 poly pads in the gap at 9 sites. Building the spacing table took 147 s, and the first routing solve inside the boxes ended UNKNOWN at the work limit of 20.
     - major
     - Every finger of nq_tbufq_2 is now 1.12 um (P) or 0.74 um (N). The netlist gives the reason. The gap then holds 238 pads, and the first routing is proven infeasible in 14.6 units. Every predriver is scaled by one factor, so the ratio of each parallel pair to its series pair, which sets the break-before-make order, is unchanged. The schematic figures of 5.2 are those of the narrow predrivers.
     - The benchmark run of nq_tbufq_2. Its noise figures at these widths come with its characterisation (nq:spec:tbufq_2_shoot_through).
   * - 35
     - Most of the spacing table's time goes to testing the pairs of items near a gap for a fill. Under the profiler, that was 6.5 s of the 7.4 s of nq_tinv_1's table.
     - minor
     - A pair is tested on the parts of the gap that each item covers, less the part that both cover. The result is the same table: a script that is not kept compared it entry by entry on nq_tinv_1 and the multiplexer probe. On the multiplexer probe's grid the table took 26.7 s, where it took 31.4 s before, with both timed while a CI run shared the machine. The table is still most of a try's wall time on the larger cells.
     - ``test_two_boxes_fill_a_gap``. nq_tinv_1's GDS and LEF are byte-identical to those of the last build.
   * - 36
     - A widening now adds one Metal1 pitch to the first ranked gap of the last conflict, in the fixed order of section 9. The earlier loop tried the best three gaps at each step and kept the first that routed.
     - minor
     - As section 9 says. The or-and-invert routed after one widening inside its width in the earlier loop. Now it spends the ledger in its cut tries at 5 sites and has no layout, and signoff/pending lists it. The three-input NAND still routes after one widening.
     - ``test_loop_stops_after_last_try``; the probes:drc, probes:lvs and probes:lef rows of the or-and-invert in signoff/pending.
   * - 37
     - nq_tbufq_2 and nq_mux2i_1 find no routing at any width that the loop reaches. The conflicts that stay are pairs of nets that must cross the same stretch of the cell. In nq_tbufq_2 they are A, from its gate at the left to its gate in the middle, and ENB, from its inverter at the right end to its gate at the left. In nq_mux2i_1 they are A0 and A1, or A0 and SN. Where a column's P and N gates share a net, its poly runs through the gap, so only Metal1 can cross the column. Metal1 runs only on the six signal tracks. With the template's fingers, the row in the gap (1.68 um) crosses every column, and the top row (2.94 um) crosses every contact column but VDD's. The other four rows stand within M1.b of every contact strap, which holds its one kept cut next to the gap (0.04 and 0.05 um from the rows at 2.10 and 0.84 um) or covers the row (1.26 and 2.52 um). Placement does not count the nets that must cross each column, so it packs shared columns that leave one or two ways across for three or more nets.
     - major
     - Not fixed here. Two fixes are open: a placement bound on the nets that cross each column, counted from the rows that can pass it, and Metal1 rows between the tracks where the straps leave room. Both change sections 8 and 9 and wait for their own review. Two probes on a copy, which are not kept, did not route the two cells. One added a term to the placement objective that counts the nets crossing each gate column. Ranked below the unshared columns and counting only columns that both rows share, it moved nq_tbufq_2's fingers, but the first two tries kept the conflict A, ENB. Ranked above the unshared columns, it gave the same first placement as before. The other probe kept each signal contact's cut at the rail side, which frees the rows at 1.26 and 2.10 um. It routed the NAND, the three-input NAND and the and-or-invert at their first placement. But every proof on the larger cells took more work, and nq_tbufq_2's first routing alone took 25.4 units.
     - The drawn rows of nq_tbufq_2 and nq_mux2i_1 in signoff/pending.

7.2 Results
-----------

The figures come from ``tests/benchmark_synthesis.py`` (what ``make benchmark`` runs) on this change, seven cells at a time on the 8-core machine, so the wall times include waiting for a core. The drc and lvs column for the cells that route is from ``signoff run signoff/nq.toml`` and ``signoff run signoff/probes.toml --only drc,lvs,lef`` in the clean-clone CI of this change. Tries count every placement, including the cut ones and one that ran out of ledger. Widenings count the gaps widened by the end, and the work is summed over all solves of the cell. A cell without a layout has no width.

.. list-table::
   :header-rows: 1
   :widths: 18 16 8 8 10 8 8 24

   * - Cell
     - Kit cell (sites)
     - Sites
     - Tries
     - Widenings
     - Work
     - Time (s)
     - drc and lvs
   * - nq_tinv_1
     - sg13g2_einvn_2 (9)
     - 5
     - 1
     - 0
     - 6.1
     - 18
     - clean (signoff/nq.toml)
   * - nq_tbufq_2
     - sg13g2_ebufn_2 (10)
     - none
     - 11
     - 2
     - 60.0
     - 348
     - no layout, ledger spent
   * - nq_mux2i_1
     - sg13g2_mux2_1 (10)
     - none
     - 4
     - 0
     - 60.5
     - 171
     - no layout, ledger spent
   * - two-finger inverter
     - sg13g2_inv_2 (4)
     - 4
     - 1
     - 0
     - 1.8
     - 7
     - clean
   * - three-finger inverter
     - none
     - 5
     - 1
     - 0
     - 6.6
     - 22
     - clean
   * - two-input NAND
     - sg13g2_nand2_1 (4)
     - 4
     - 6
     - 1
     - 16.9
     - 56
     - clean
   * - two-input NOR
     - sg13g2_nor2_1 (4)
     - 4
     - 1
     - 0
     - 1.0
     - 5
     - clean
   * - three-input NAND
     - sg13g2_nand3_1 (5)
     - 5
     - 6
     - 1
     - 33.2
     - 105
     - clean
   * - and-or-invert
     - sg13g2_a21oi_1 (5)
     - 5
     - 4
     - 0
     - 17.4
     - 64
     - clean
   * - or-and-invert
     - sg13g2_o21ai_1 (5)
     - none
     - 5
     - 0
     - 60.0
     - 143
     - no layout, ledger spent
   * - exclusive or
     - sg13g2_xor2_1 (8)
     - none
     - 11
     - 2
     - 60.0
     - 316
     - no layout, ledger spent
   * - tri-state inverter, drive 2
     - sg13g2_einvn_2 (9)
     - none
     - 10
     - 1
     - 60.0
     - 243
     - no layout, ledger spent
   * - gated-inverter multiplexer
     - sg13g2_mux2_1 (10)
     - none
     - 4
     - 0
     - 60.5
     - 171
     - no layout, ledger spent

Against the loop before cuts, nq_tinv_1, the two inverters and the NOR route as before, and nq_tinv_1's GDS and LEF are byte-identical. The NAND takes six tries and one widening, where it took two tries. The three-input NAND routes after one widening at the kit's width, as before, in six tries where it took two. The and-or-invert routes at its fourth try, a cut placement at the kit's width, with no widening. The or-and-invert has lost its layout (finding 36).

nq_tbufq_2's first placement (9 sites, kit 10) is proven unroutable. After four cuts and one widening at 9 sites, with conflict A, ENB in nine of the ten tries, the second widening takes it to 10 sites, and the ledger runs out on that try. nq_mux2i_1 is the multiplexer probe under its library name, and it stops as the probe does. Its first placement (7 sites, kit 10) is proven unroutable in 16.4 units, and its conflict A0, A1 costs 8.1 units to reduce. Two cuts are proven unroutable, and the ledger runs out on the third. Both cells stand in signoff/pending with their drawn checks (finding 37).

Two runs that are not kept bound what a larger ledger or cheaper proofs would give. With a ledger of 1000 and reduction by dropping nets, nq_tbufq_2 was still unroutable at 9 sites after 12 tries and two widenings, when the run was stopped. With CP-SAT's presolve probing off (``cp_model_probing_level`` 0), each routing proof on the multiplexer took about a quarter of the work: 1.7 units in the boxes where it took 6.6, and 1.9 without them where it took 9.9. nq_tbufq_2 then ran all 25 tries of the loop and reached 10 sites, and it stopped unroutable with the conflict A, ENB in 23 of them. The multiplexer reached 8 sites in 16 tries before its ledger ran out. Probing off also changed nq_tinv_1's layout and put the and-or-invert at 6 sites, so it was not kept. Finding 37 gives the cause that both runs point to.

8. Metal1 rows beside the straps
================================

Metal1 now runs on rows beside the diffusion straps as well as on the six signal tracks. Each diffusion contact keeps one cut, next to the gap for a signal net and next to the rail for VDD and VSS, and its strap covers that cut with M1.c1 at both ends. For every kept strap the grid gets a row M1.b plus half a wire width below it and one as far above it, so that a wire on the row passes the strap at exactly M1.b. A row is built only where its wire keeps M1.e from the rails, and rows are never merged with the tracks or with one another. Pins stay at the crossings of a signal track and a Metal2 column, so the new rows carry wires and pads. With the full-band fingers of the first-release cells (N Activ from 0.56 to 1.30 um, P from 2.13 to 3.25 um) the rows lie at 0.71, 1.10, 1.49, 1.96, 2.71 and 2.74 um. The gap between a signal N strap and a signal P strap then holds two wires (1.49 and 1.96 um) where it held one, and a wire at 0.71 um passes under every signal N strap, which no track did.

The change was reviewed before it was built, against the requirements and the plan alone, with the kit's DRC deck run on small drawn cases. The reviewed proposal had rows merged with the tracks and with one another, and findings 39 to 43 come from that review. The others came from the first runs of the change on the cells and probes.

8.1 Findings
------------

The table below lists the findings, each with the fix as built and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - With the row at 1.49 um, the placement of nq_tinv_1 that routes on the tracks alone was proven unroutable. Its input wire rises at column 1.525 um from 1.26 to 1.49 um, and the wire that leaves column 1.74 um at 1.26 um stands 0.055 um to the right and 0.07 um below the riser's top node. The two items stand corner to corner within M1.b, and no fill closed the gap between them, although the riser and the wire along 1.26 um make an L.
     - major
     - Two items apart on both axes may also stand together when used items cover the strips along one free corner of the gap between them: one along the side of the item that faces across that corner, one along the side of the other. The merged Metal1 or poly then turns round a concave corner there, whose two edges the deck does not measure against each other. The review ran the deck on such an L and found it clean.
     - ``tests/test_route.py::test_concave_corner_fills_a_diagonal_pair``, with a riser and a runner each 1 nm short of the corner, in both orders.
   * - 39
     - Two items that touch at a single point (a node at 1.10 um on one column and one at 1.26 um on the next) would have corner strips of no size, which a covering test counts as covered, while the deck flags M1.a and M1.b there.
     - major
     - The corner fill applies only to items at a positive distance. Items that touch stay under the neck rule, which needs one item that meets both cleanly.
     - ``tests/test_route.py::test_corner_needs_pair_apart_on_both_axes``.
   * - 40
     - Two parallel wire edges of one net on the row at 1.49 um and the track at 1.68 um, joined by a vertical edge at each end, enclose a slot 0.03 um high that the deck flags as M1.b. Section 9 of the architecture speaks of node pairs, which would miss it.
     - major
     - No change to the code: the spacing table holds every pair of grid items, edges included, and such a pair is used together only when items cover the slot between them. Section 9 is read with items for nodes.
     - ``tests/test_route.py::test_parallel_edges_fill_only_when_covered``.
   * - 41
     - The row above a signal P strap (2.74 um) was merged into the row below a VDD strap (2.71 um), which stands 0.15 um from the P strap. No single row passes both straps, since the space between them is 0.49 um and a wire needs 0.52 um.
     - minor
     - Rows are never merged with one another.
     - ``tests/test_route.py::test_rows_pass_full_band_straps``.
   * - 42
     - Beside the 0.42 um N fingers of a predriver the strap runs from 0.79 to 1.05 um. Its row at 1.31 um was dropped for lying 0.05 um from the track at 1.26 um, which stands 0.13 um from the strap.
     - minor
     - Rows are never merged with the tracks.
     - ``tests/test_route.py::test_row_beside_narrow_strap_is_kept``.
   * - 43
     - Beside a 0.30 um P finger the row above its strap lies at 3.31 um, and its wire comes 0.17 um from the VDD rail (M1.e).
     - minor
     - A row is built only where its wire keeps M1.e from both rails.
     - ``tests/test_route.py::test_row_beside_narrow_strap_is_kept``.
   * - 44
     - The and-or-invert's first placement, which a cut had routed before, was proven unroutable with the rows. A pad required every Metal1 node under it to carry its net, and with two rows in the gap a tall pad covers two nodes, whose own spacing and fill pairs then bound the wires beside them.
     - major
     - A pad needs only the poly node that it stands on. The Metal1 nodes under it may stay unused, and separation still keeps every other net off them.
     - ``tests/test_route.py::test_pad_needs_only_its_poly_node``.
   * - 45
     - nq_tinv_1 was drawn with a 0.025 um Metal1 notch between its input pin landing (to 1.365 um) and its pad (from 1.39 um). An L through the corner node had been taken as the fill between the pad and the pin, but the pad reaches 0.09 um past the L, beyond what a node-sized item would.
     - major
     - A straight run or an L is kept as a fill beside a pad or a pin only when the merged shapes of the pair and the fill keep the layer's spacing in the gap, measured with klayout.db.
     - ``tests/test_route.py::test_run_beside_pad_measured_merged``, with a fill 1 nm short, and ``tests/test_synth.py::test_drawn_cell_is_clean``.
   * - 46
     - With the rows, the first routing of nq_tbufq_2 ended UNKNOWN at its work limit of 20, and the routing proofs took two to three times the work that they took on the tracks alone (nq_tinv_1 17.9 units where it took 6.1).
     - major
     - CP-SAT's presolve probing is off (``cp_model_probing_level`` 0). The first routing of nq_tbufq_2 is then proven unroutable in 7.0 units.
     - Table 8.2.
   * - 47
     - nq_tbufq_2, nq_mux2i_1 and the exclusive-or probe still find no routing. Every placement that the loop reaches is proven unroutable with the conflicts A, ENB, NG (nq_tbufq_2), A0, A1 and then A0, A1, SN (nq_mux2i_1) and A, BN and then A, AN (the exclusive-or). In nq_tbufq_2 the output stage stands between the NAND and the NOR, and its Z strap joins the N and P rows at one column, so A and ENB must both pass it under the N straps or over the P straps, where the VSS and VDD straps of the next column block the rows. In nq_mux2i_1, A0's N and P fingers stand on either side of the shared A1 column, so A0, A1's pad and A1's pin all need the gap over that column. Placement counts neither.
     - major
     - Not fixed here. A probe on a copy, not kept, let routing choose for each signal contact whether its kept cut is next to the gap or next to the rail. nq_tinv_1 and the and-or-invert routed with rail-side straps and passed ``signoff``'s drc and lvs, but every placement of the three cells above was still proven unroutable, and each proof took 15 to 70 % more work. The open fix is placement that keeps room for the nets that must cross each column, which changes section 8 of the architecture and waits for its own review.
     - The drawn rows of nq_tbufq_2 and nq_mux2i_1, and the exclusive-or and multiplexer probe rows, in signoff/pending.

8.2 Results
-----------

The figures come from ``tests/benchmark_synthesis.py`` on this change, three cells at a time on the 8-core machine while other runs shared it, so the wall times are long. The drc and lvs column is from the clean-clone CI of this change. Tries count every placement, widenings the gaps widened by the end, and the work is summed over all solves of the cell.

.. list-table::
   :header-rows: 1
   :widths: 18 16 8 8 10 8 8 24

   * - Cell
     - Kit cell (sites)
     - Sites
     - Tries
     - Widenings
     - Work
     - Time (s)
     - Before (sites, tries)
   * - nq_tinv_1
     - sg13g2_einvn_2 (9)
     - 5
     - 1
     - 0
     - 6.6
     - 24
     - 5, 1
   * - nq_tbufq_2
     - sg13g2_ebufn_2 (10)
     - none
     - 3
     - 0
     - 60.0
     - 364
     - none, 11
   * - nq_mux2i_1
     - sg13g2_mux2_1 (10)
     - none
     - 4
     - 0
     - 60.0
     - 354
     - none, 4
   * - two inverters
     - sg13g2_inv_2, inv_4
     - 4, 5
     - 1 each
     - 0
     - 6.0, 6.9
     - 20, 30
     - 4, 5, 1 each
   * - NAND
     - sg13g2_nand2_1 (4)
     - 4
     - 1
     - 0
     - 1.1
     - 10
     - 4, 6
   * - NOR
     - sg13g2_nor2_1 (4)
     - 4
     - 1
     - 0
     - 6.5
     - 25
     - 4, 1
   * - three-input NAND
     - sg13g2_nand3_1 (5)
     - 5
     - 1
     - 0
     - 7.6
     - 31
     - 5, 6
   * - and-or-invert
     - sg13g2_a21oi_1 (5)
     - 5
     - 1
     - 0
     - 6.3
     - 26
     - 5, 4
   * - or-and-invert
     - sg13g2_o21ai_1 (5)
     - 5
     - 1
     - 0
     - 6.6
     - 28
     - none, 5
   * - exclusive or
     - sg13g2_xor2_1 (8)
     - none
     - 6
     - 1
     - 60.0
     - 472
     - none, 11
   * - tri-state inverter, drive 2
     - sg13g2_einvn_2 (9)
     - 8
     - 2
     - 0
     - 42.2
     - 174
     - none, 10
   * - gated-inverter multiplexer
     - sg13g2_mux2_1 (10)
     - none
     - 4
     - 0
     - 60.0
     - 339
     - none, 4

Every cell and probe that routes is at the kit's width or below it, at its first try, except the drive-2 tri-state inverter, whose first placement (8 sites) is proven unroutable and whose first cut placement routes, a site under the kit. The NAND, the three-input NAND and the and-or-invert no longer need cuts or widenings, and the or-and-invert has its layout again. nq_tinv_1 stays at 5 sites, but its layout and views change: the rebuilt Liberty moves its delays by up to 1.7 ps and its pin capacitances by up to 0.05 fF (``make views`` on this change).

nq_tbufq_2's first placement (9 sites) is proven unroutable in 7.0 units, where it took 32.4 with probing on and the rows. Reducing its conflict to A, ENB, NG takes 29.9 units, and the ledger runs out while the third try's conflict is reduced. nq_mux2i_1's first placement (7 sites) is proven unroutable in 6.3 units, and the ledger runs out while its fourth try's conflict is reduced.

9. Channel density and room held by net
=======================================

Placement now predicts what routing must pass, as section 8 of the architecture was changed after the review of its channel-density rows (the architecture review's findings 48 to 56). A signal net passes a column when it has terminals on both sides of the column and none at it. A gate net's terminals are its gate columns and a diffusion net's are its contact columns, single-row nets included. Rails and internal nets on shared diffusion never count. Each row's gate and contact columns are counted on their own, and at each the count may not exceed the column's capacity. Placement minimises sites, then the greatest density, the summed density, the pairs of nets that swap rows, unshared columns, spans and breaks. The terms are built in nuthatch/channel.py on the placement's own variables, and place() is now a short driver of a placement model class.

The loop keeps its cuts but widens in a new way. A core that repeats the last one, a cut that leaves no placement, or the fourth cut leads to a widening. A new placement on which the last core is still proven unroutable repeats it, and no reduction is spent on it. A widening gives one Metal1 pitch (0.34 um) more room at every contact column of each net that has a contact inside the span of a core net. The room is held by net, so a later placement keeps it wherever those contacts stand, and placement starts again at the least width.

9.1 Findings
------------

The table below gives, for each finding of the architecture review that this change covers, the fix as built and the test or run that covers it. Findings 57 to 59 came from the first runs of the change.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - nq_mux2i_1's least placement put A0 and A1 in an X, with four nets across one column, and was proven unroutable at 7 and 8 sites.
     - blocker
     - Greatest and summed density are ranked right after sites. The first placement at 7 sites now has a greatest density of 2 where the X has 3.
     - ``tests/test_channel.py::test_lower_density_chosen``, with the netlist's devices in both orders. nq_mux2i_1 passes drc, lvs, pex, lef, original and abutment in ``signoff run signoff/nq.toml``.
   * - 49
     - No order of nq_tbufq_2 routes, because its full-band output stage closes the gap to other nets.
     - blocker
     - Built in section 10: a closed column bounds the nets that cross it, and nq_tbufq_2's output devices are two fingers each around Z. Section 11 draws nq_tbufq_2 at 11 sites, with its predrivers off the rail and its output stage whole at one end (findings 65 to 67).
     - ``tests/test_route.py::test_net_across_closed_column`` (wide: proven unroutable; narrow: routed), ``tests/test_channel.py::test_placement_keeps_span_off_closed_column`` in both orders of the netlist, and ``test_output_stage_stands_whole``. nq_tbufq_2 passes drc, lvs, pex, lef, original and abutment in CI's ``signoff run signoff/nq.toml``.
   * - 50
     - A widening of one gap, followed by a core reduction, spent the ledger after one or two widenings.
     - major
     - Replaced by the room of finding 54. A widening gives room at the contacts of every passed net at once, and a repeated core costs no reduction (finding 51).
     - ``tests/test_synth.py::test_repeated_core_widens``. nq_mux2i_1 routes after one widening, 21.1 units into its ledger (table 9.2).
   * - 51
     - With the density objective, four cuts at 7 sites spent the ledger before any widening.
     - blocker
     - A core that repeats the last one leads to a widening, and a placement on which the last core is still proven unroutable spends no reduction.
     - ``tests/test_synth.py::test_repeated_core_widens`` and ``test_last_core_decides_the_next_try``. nq_mux2i_1's second try repeats the core S, SN and is widened.
   * - 52
     - Density that counted only nets with terminals in both rows missed n1 and p1 of the drive-2 tri-state inverter at Z's strap.
     - major
     - Every signal net with terminals on both sides counts, single-row nets included.
     - ``tests/test_channel.py::test_single_row_net_passes_joining_strap``, ``test_gate_net_of_one_column``, ``test_rails_and_shared_internal_nets_never_count`` and ``test_model_counts_match_placement``, which recounts the model's density, summed density and swaps from the placement for three cells. Since coinciding columns count once in the summed density, that case fails and is listed, and ``test_model_summed_matches_recount`` recounts the summed density (finding 67).
   * - 53
     - nq_tbufq_2 with a two-finger output places at 10 sites with a greatest density of 6.
     - blocker
     - The closed column is built (section 10), but it does not bind there: the 10-site placement has no closed column, and a column where both rows' contacts stand together still allows five nets (finding 61). The width grows instead because the output stage stands whole (finding 66), and the least placement is 11 sites with a greatest density of 3.
     - ``tests/test_channel.py::test_column_at_capacity_allowed_and_over_refused``, ``test_closed_column_capacity_by_width``, ``test_closed_column_at_capacity_allowed_and_over_refused`` and ``test_output_stage_stands_whole``, where the least width without the rule splits the stage and one site more keeps it whole, in both orders of the netlist. The benchmark line of nq_tbufq_2 (11.2).
   * - 54
     - Widenings tied to pairs of fingers were evaded by the next placement, which put other fingers side by side.
     - major
     - Room is held by net and given at each of the net's contact columns: between the gates of a shared contact, to the break or cell side of an unshared one.
     - ``tests/test_synth.py::test_room_held_by_net_after_reordering``, ``test_passed_nets_of_a_core`` and ``tests/test_channel.py::test_room_for_unknown_net_refused``.
   * - 55
     - Rows laid at every Activ edge across the whole cell multiply the nodes of nq_tbufq_2 with narrow output fingers.
     - major
     - Built in section 10: a narrower piece's edge rows reach over its own columns and one pad pitch beyond. It leaves nq_tbufq_2's first try unchanged (finding 60). The drawn nq_tbufq_2 has 396 pads and a spacing table of about 100 s (11.2).
     - ``tests/test_route.py::test_narrow_edge_row_reaches_one_pad_pitch`` in both orders of the pieces, and the counts of sections 10.2 and 11.2.
   * - 56
     - An order chosen by density alone needed S and SN to swap rows.
     - major
     - A pair of nets swaps when one stands in the P row and the other in the N row at one x (a split column, or contacts on the same side of a P and an N slot that stand together) and the other way round at another. The swapping pairs are ranked after density. In every benchmark try below the chosen placement has no swap, and nq_mux2i_1 routes at 9 sites with and without the term, so the benchmark does not yet show the term picking an order that routes where another would not.
     - ``tests/test_channel.py::test_fewer_swaps_chosen``: with room at the Y and rail contacts, nq_mux2i_1 placed at 9 sites with density 2 and no swap, where without the term it took an order of the same width and density in which S and SN swap. Both orders of the netlist. Since coinciding columns count once, the case fails and is listed (finding 69), and ``test_fewer_swaps_chosen_without_density`` shows the term deciding with the density terms left out.
   * - 57
     - The capacity counts every Metal1 row, every poly row where a pad could stand, and the poly rows of the other row's band, since placement does not say what stands there. It comes to 9 to 13 a column, while a solve over the items of nq_tinv_1's routing grid finds at most 4 to 8 nets that can cross one column. The bound therefore forbids nothing in today's cells.
     - minor
     - Not tightened here, because a tighter count must stay an upper bound of the grid for every placement. The closed column of the next issue is the first case where it binds.
     - ``tests/test_channel.py::test_capacity_bounds_the_routing_grid`` proves on nq_tinv_1's grid that one net more than the capacity cannot cross a column of each of its six kinds, and that two can.
   * - 58
     - The exclusive-or probe is proven unroutable at 8 sites three times (cores A, BN, then A, AN twice). The widening gives room to the contacts of AN, VDD, VSS, Y and p1, and the next placement needs 12 sites, against the kit's 8. The ledger runs out while it is routed.
     - major
     - Not fixed. One pitch at every passed net's contacts is more room than this probe needs, and the rail contacts are most of it.
     - probes:drc, lvs and lef of nq_xor2_probe and its test_probe_invariants case in signoff/pending.
   * - 59
     - A try whose placement ran out of the ledger was not logged, so the log ended on the try before it.
     - minor
     - The try is logged as "ledger spent in placement", with no density or swaps.
     - The benchmark log of nq_tbufq_2.

9.2 Results
-----------

The figures come from ``tests/benchmark_synthesis.py`` on this change, run once for each cell with all thirteen at a time on the 8-core machine, so the wall times include waiting for a core. Tries count every placement, widenings the widenings by the end, and work is summed over all solves of the cell. The work before the first widening is the ledger spent when the loop widened. The drc and lvs results of the cells that route come from ``signoff run signoff/nq.toml --only drc,lvs,lef,abutment,original,pex`` and ``signoff run signoff/probes.toml --only drc,lvs,lef`` on this change.

.. list-table::
   :header-rows: 1
   :widths: 18 16 8 8 10 8 10 8 14

   * - Cell
     - Kit cell (sites)
     - Sites
     - Tries
     - Widenings
     - Work
     - Before widening
     - Time (s)
     - Before (sites, tries)
   * - nq_tinv_1
     - sg13g2_einvn_2 (9)
     - 5
     - 1
     - 0
     - 6.7
     - none
     - 60
     - 5, 1
   * - nq_tbufq_2
     - sg13g2_ebufn_2 (10)
     - none
     - 3
     - 0
     - 60.0
     - none
     - 390
     - none, 3
   * - nq_mux2i_1
     - sg13g2_mux2_1 (10)
     - 9
     - 3
     - 1
     - 32.6
     - 21.1
     - 244
     - none, 4
   * - two inverters
     - sg13g2_inv_2, inv_4
     - 4, 5
     - 1 each
     - 0
     - 5.5, 6.8
     - none
     - 44, 68
     - 4, 5, 1 each
   * - NAND
     - sg13g2_nand2_1 (4)
     - 4
     - 1
     - 0
     - 6.2
     - none
     - 46
     - 4, 1
   * - NOR
     - sg13g2_nor2_1 (4)
     - 4
     - 1
     - 0
     - 3.4
     - none
     - 28
     - 4, 1
   * - three-input NAND
     - sg13g2_nand3_1 (5)
     - 5
     - 1
     - 0
     - 6.7
     - none
     - 62
     - 5, 1
   * - and-or-invert
     - sg13g2_a21oi_1 (5)
     - 5
     - 2
     - 0
     - 19.2
     - none
     - 134
     - 5, 1
   * - or-and-invert
     - sg13g2_o21ai_1 (5)
     - 5
     - 1
     - 0
     - 6.5
     - none
     - 63
     - 5, 1
   * - exclusive or
     - sg13g2_xor2_1 (8)
     - none
     - 4
     - 1
     - 60.0
     - 45.9
     - 500
     - none, 6
   * - tri-state inverter, drive 2
     - sg13g2_einvn_2 (9)
     - 8
     - 2
     - 0
     - 42.4
     - none
     - 220
     - 8, 2
   * - gated-inverter multiplexer
     - sg13g2_mux2_1 (10)
     - 9
     - 3
     - 1
     - 32.6
     - 21.1
     - 250
     - none, 4

nq_mux2i_1 and the multiplexer probe, which is the same circuit, route at 9 sites (16.33 um2, 0.90 of sg13g2_mux2_1's 18.14 um2). The first placement at 7 sites (density 2) is proven unroutable with the core S, SN, its cut placement repeats that core, and the widening gives 0.34 um more room at the contacts of VDD, VSS and Y, which places the select inverter at the left, S and SN in split columns at both ends of the gated inverters, and A0 and A1 each in one shared column. Every probe that routed before still routes at the same width. The and-or-invert now needs a cut: its first placement (density 1) is proven unroutable with the core B, Y, and the cut placement (density 2) routes. nq_tinv_1 stays at 5 sites, but its order is mirrored and its gates moved, because the spans now count only the contacts that are drawn, so its views were rebuilt with ``make views``. At the typical corner its datasheet delays moved by up to 1.8 ps and its pin capacitances by up to 0.07 fF. With the new layout the rule-table fault draws three GatPoly edge pairs under Gat.b in the spacing check, where it drew seven.

10. Closed columns and the two-finger output stage
==================================================

nq_tbufq_2's output devices are now two fingers each with Z between them (ng=2, 0.56 and 0.37 um a finger), as in sg13g2_ebufn_2, and its predrivers stay at 1.12 and 0.74 um. The schematic figures of this netlist are in section 5.2.

Placement bounds the nets that cross a closed column. A column is closed where a signal net's P and N contacts stand together, each shared by two fingers whose far contacts are VDD in the P row and VSS in the N row. The bound takes the net as joining its two kept straps between the rail straps, so the rows that remain are the Metal1 rows between each kept strap and the rail strap beyond it and the poly rows that keep Gat.b from the gate ends on both sides. The gate nets of the fingers beside the column are not counted against it, because they pass on their own gates' ends, over and under the diffusion. The table gives the rows that remain for each pair of finger widths.

.. list-table::
   :header-rows: 1

   * - P fingers (um)
     - N fingers (um)
     - rows for other nets
   * - 1.12
     - 0.74
     - 0
   * - 1.12
     - 0.37
     - 2
   * - 0.56
     - 0.74
     - 2
   * - 0.56
     - 0.37
     - 4

A narrower piece of diffusion now lays its edge rows only over its own columns and one pad pitch (0.48 um) beyond, while the pieces that reach furthest into the gap in each row keep theirs across the cell. Each try in the synthesis log and in ``make benchmark`` now gives its routing model: poly and Metal1 nodes, pads, spacing pairs and the spacing table's time.

nq_tbufq_2 still has no layout. Its rows stay in signoff/pending.

10.1 Findings
-------------

The table below gives the findings of this change. The probes named in it were scripts run on copies and are not kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 60
     - Laying a narrow piece's edge rows only near it left nq_tbufq_2's first try unchanged. The rows at the poly pitch across the gap are laid over the whole cell and kept wherever they clear the diffusion, so beside narrow fingers they already give the nodes, and an edge row only replaces a pitch row within 0.065 um of it. The two-finger netlist's first try at 10 sites has 639 pads, against 306 for the one-finger netlist at 9 sites.
     - major
     - Not fixed. A grid with fewer pad positions in a wide gap is still needed.
     - The counts in 10.2, taken with the edge rows across the cell and with the change, on the same placement.
   * - 61
     - nq_tbufq_2's least placement is 10 sites with a greatest density of 6, its P output at the right end and its N output at the left. It is proven unroutable in 16.3 units, and reducing the conflict spends the rest of the ledger. With a ledger of 400 the reduction named A, EN, ENB after 67.5 units. Neither bound rejects the placement: it has no closed column, and a probe that bounded each column where contacts of both rows stand together (5 rows at full band) still placed at 10 sites with density 6.
     - blocker
     - Not fixed.
     - The benchmark line of nq_tbufq_2 (10.2) and its pending rows.
   * - 62
     - With the output stage at one end and the NAND beside it, the order places at 11 sites with density 3 and is proven unroutable (conflict EN, ENB, 27.7 units to reduce). The same order at 12 sites with 0.34 um more room at the contacts of A, EN and NG routed in 16.8 units. The loop does not reach it. After the conflict A, EN, ENB the widening gives room to ENB, NG, PG, VDD, VSS and Z and the next placement is the same order at 15 sites, and without the rails it is 13 sites, the output at the left end, and proven unroutable (10.7 units).
     - blocker
     - Not fixed.
     - The probe figures here, and nq_tbufq_2's pending rows.
   * - 63
     - The closed-column bound is not proven to be an upper bound of the grid. In a probe with a full-band stage between two devices of an input C, routing only C and Z succeeded at 8 sites: Z's wires ran over its own P diffusion above its kept cut and beyond its column, and C crossed the gap in Metal1. With every net routed the same placement is proven unroutable.
     - major
     - The bound is kept, with this said in its docstring. It changes no placement of the library's cells or probes (10.2).
     - ``tests/test_route.py::test_net_across_closed_column`` proves the full-band case unroutable with every net and routes the narrow one.
   * - 64
     - Predrivers of 0.56 and 0.37 um, the output's finger widths, place nq_tbufq_2 at 9 sites with density 5, and the first try is proven unroutable in 16.5 units with 720 pads and a 142 s table. The reduction spends the ledger. At schematic level that netlist gave the same shoot-through as the wider predrivers, a peak current ratio of 0.98 to 0.99 and a delay ratio of 1.05 to 1.10.
     - minor
     - Not taken, since it routes no better and is slower than the kit cell.
     - The probe figures here.

10.2 Results
------------

The figures come from ``tests/benchmark_synthesis.py`` on this change, run once for each cell with all fourteen at a time on the 8-core machine, so the wall times include waiting for a core. Every cell and probe that routed in section 9.2 routes at the same width, in the same tries and with the same work to within 0.1 unit. The new output-stage probe, the output stage of nq_tbufq_2 alone, routes at 4 sites in 8.3 units, and ``signoff run`` with its drc, lvs and lef checks passes it, so a device folded from ng=2 with Z between its fingers matches its netlist in the kit's LVS.

.. list-table::
   :header-rows: 1
   :widths: 18 16 8 8 10 8 10 8 14

   * - Cell
     - Kit cell (sites)
     - Sites
     - Tries
     - Widenings
     - Work
     - Before widening
     - Time (s)
     - Before (sites, tries)
   * - nq_tinv_1
     - sg13g2_einvn_2 (9)
     - 5
     - 1
     - 0
     - 6.7
     - none
     - 54
     - 5, 1
   * - nq_tbufq_2
     - sg13g2_ebufn_2 (10)
     - none
     - 1
     - 0
     - 60.8
     - none
     - 624
     - none, 3
   * - nq_mux2i_1
     - sg13g2_mux2_1 (10)
     - 9
     - 3
     - 1
     - 32.6
     - 21.1
     - 215
     - 9, 3
   * - two inverters
     - sg13g2_inv_2, inv_4
     - 4, 5
     - 1 each
     - 0
     - 5.5, 6.8
     - none
     - 38, 59
     - 4, 5, 1 each
   * - NAND
     - sg13g2_nand2_1 (4)
     - 4
     - 1
     - 0
     - 6.2
     - none
     - 44
     - 4, 1
   * - NOR
     - sg13g2_nor2_1 (4)
     - 4
     - 1
     - 0
     - 3.4
     - none
     - 26
     - 4, 1
   * - three-input NAND
     - sg13g2_nand3_1 (5)
     - 5
     - 1
     - 0
     - 6.7
     - none
     - 54
     - 5, 1
   * - and-or-invert
     - sg13g2_a21oi_1 (5)
     - 5
     - 2
     - 0
     - 19.2
     - none
     - 106
     - 5, 2
   * - or-and-invert
     - sg13g2_o21ai_1 (5)
     - 5
     - 1
     - 0
     - 6.5
     - none
     - 54
     - 5, 1
   * - exclusive or
     - sg13g2_xor2_1 (8)
     - none
     - 4
     - 1
     - 60.0
     - 45.9
     - 453
     - none, 4
   * - tri-state inverter, drive 2
     - sg13g2_einvn_2 (9)
     - 8
     - 2
     - 0
     - 42.4
     - none
     - 191
     - 8, 2
   * - gated-inverter multiplexer
     - sg13g2_mux2_1 (10)
     - 9
     - 3
     - 1
     - 32.6
     - 21.1
     - 211
     - 9, 3
   * - output stage of nq_tbufq_2
     - none
     - 4
     - 1
     - 0
     - 8.3
     - none
     - 62
     - new

The routing model of nq_tbufq_2's first try was built for one placement twice, once with every edge row across the cell and once with this change. Both had 388 poly nodes, 527 Metal1 nodes, 639 pads and 314,717 spacing pairs, and the spacing table took 206 s and 192 s, with the machine shared by other runs (finding 60).

11. nq_tbufq_2 drawn
====================

Three changes draw nq_tbufq_2. Its predrivers are 1.00 um (P) and 0.72 um (N), the widest fingers that stop short of the rail, so the poly rows under and over the diffusion pass their gate ends. An output stage stands whole: a net that one device folded into two fingers or more keeps from the rail in each row has its P and N contacts at one x, each shared by two fingers, as sg13g2_ebufn_2 draws its output (``PlacementModel.stages_whole``, finding 72). The summed density counts a P and an N column that coincide once, taking the greater of their two counts: the gate columns of a P and an N slot that stand together, and their own contacts on the same side (``coincident``, recounted by ``summed``, in nuthatch/channel.py). The greatest density and each column's bound are unchanged.

nq_tbufq_2 now routes at 11 sites (5.28 by 3.78 um, 19.96 um2) in its first try, against sg13g2_ebufn_2's 10 sites and 18.14 um2. Its P and N output stages stand at the right end, Z between their fingers, with the enable inverter at the left end and the NOR beside it. In a scratch copy of the project, ``signoff run signoff/nq.toml --only drc,lvs,lef,abutment`` and a run with ``original`` passed it in drc, lvs (12 devices and 5 ports), lef, abutment and original. Its pex check runs in CI's whole signoff run; in the scratch copy ``--only pex`` passed it with 4.85 fF of wiring. The noise bench's code (``run_noise``), run on 2026-12-24 on that extracted netlist beside the extracted sg13g2_ebufn_2 at 20 fF, gave a shoot-through of 0.0004, 0.0027 and 0.0002 fC at the typical, slow and fast corners, under the binding 0.1 fC, with peak current ratios of 1.10, 1.47 and 1.02 and delay ratios of 0.98, 1.00 and 0.95. That run is not kept; section 12 gives the cell's own noise bench and the tied-gate fault.

11.1 Findings
-------------

The probes named here were scripts run on copies of the project and are not kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 65
     - With 1.12 and 0.74 um predrivers every finger of nq_tbufq_2 stands against its rail, so the poly rows under and over the diffusion pass no gate end, and a net can cross a shared gate column only in Metal1. Three orders with the output at one end were proven unroutable at 11 sites (11.1, 11.9 and 13.1 units). With 1.00 and 0.72 um predrivers, one of them (the enable inverter at the left end with ENB at the cell's side, then the NOR and the NAND) routed at 11 sites in 10.0 units.
     - blocker
     - The predrivers are 1.00 and 0.72 um, with the reason in the netlist. Their schematic figures are in section 5.2.
     - The benchmark line of nq_tbufq_2 (11.2) and its drawn checks in CI's signoff run.
   * - 66
     - With those predrivers the least placement is still 10 sites with a greatest density of 6: the P output stage at one end and the N output stage at the other, so Z crosses the cell. Its first try was proven unroutable in 10.6 units, the reduction named A, ENB after 26.7 more, a cut placement repeated that core, and the widening (room at ENB, NG, PG, VDD, VSS and Z) led to 15 sites, where the ledger ran out.
     - blocker
     - An output stage stands whole: a net that one device folded into two fingers holds between itself and the rail in each row (finding 72). Placement then needs 11 sites.
     - ``tests/test_channel.py::test_output_stage_stands_whole``, in both orders of the netlist: with the rule Z's P and N contacts stand at one x, and without it the least placement splits Z and is narrower. ``test_stage_that_cannot_stand_whole_refused`` expected a stage whose N side is two devices of different widths to be proven infeasible; since finding 72 it places, and the case is listed in signoff/pending. ``test_whole_stage_over_closed_capacity_refused``: at the closed column's capacity the stage places, and one over it no placement is left. ``test_closed_column_at_capacity_allowed_and_over_refused[over]``, which expects a placement without a closed column there, now fails and is listed in signoff/pending.
   * - 67
     - With Z whole, the summed density counted a P and an N column at one x as two. At 11 sites it chose an order whose NOR has its ENB gates in two columns (P at 3.38 um, N at 3.69 um), summed density 43, over the same order with ENB in one column, 44. The first was proven unroutable in 12.0 units and the second routed in 10.4.
     - major
     - Coinciding columns are counted once. The first order then counts 27 and the second 24.
     - ``tests/test_channel.py::test_coinciding_columns_count_the_greater`` with the greater count in either row, ``test_columns_apart_count_both``, ``test_only_columns_that_exist_coincide``, ``test_summed_recount_of_a_placement_apart`` and ``test_model_summed_matches_recount`` for three cells. ``test_model_counts_match_placement``, which sums every column's count, now fails for those three cells and is listed in signoff/pending.
   * - 68
     - Routing depends on where a placement with slack stands in its width. The order of finding 67 placed 0.16 um further right (first gate at 0.68 um, not 0.52 um), in a probe that ranked unshared columns before summed density, was proven unroutable in 10.5 units. No term of the objective fixes that offset; the solver's fixed seed does.
     - major
     - Not fixed. Packing every position to the left moved nq_tinv_1's ENB gate from 1.27 to 1.13 um and made nq_tbufq_2's weighted objective overflow (MODEL_INVALID).
     - Not covered. Listed here.
   * - 69
     - With density counted once per x, the swap term decides no placement that was checked: nq_mux2i_1 and the exclusive-or probe, with and without room at the rails and Y, place the same with and without it. nq_mux2i_1 now routes at 9 sites in an order where S and SN swap rows.
     - minor
     - The term is kept. ``test_fewer_swaps_chosen`` now fails in both orders of the netlist and is listed in signoff/pending.
     - ``tests/test_channel.py::test_fewer_swaps_chosen_without_density``, both orders of the netlist: with the density terms left out, the term picks an order in which A0 and A1 do not swap.
   * - 70
     - Of the 48 orders with the output stage at the right end (three groups in any order, each either way round), each fixed in a probe and placed at its least width, 3 of the 28 at 11 sites and 5 of the 20 at 12 sites routed; the others were proven unroutable. At 11 sites the least summed density counted once per x (24) belongs to one order only, the one placement now chooses, and it routes. Counted per row, it ties at 44 with an order that was proven unroutable.
     - minor
     - None needed for nq_tbufq_2. The benchmark shows this one order; the count is not shown to pick routable orders in general.
     - The probe figures here.
   * - 71
     - The drive-2 tri-state inverter probe now routes in its first placement, at 8 sites in 9.7 units, where it took a cut and 42.4 units. Three cases of ``tests/test_synth.py`` were written on its first placement failing: ``test_first_placement_fails_then_routes``, ``test_each_try_logs_its_model_size`` (which needs two tries) and ``test_cut_placement_routes``. They now fail, and no cell or probe of the benchmark routes on a cut placement.
     - major
     - The three cases stay, listed in signoff/pending. A fixture synthesises the same probe with coinciding columns counted twice, as before this change, and its first placement is proven unroutable and a cut placement routes.
     - ``tests/test_synth.py::test_cut_placement_routes_with_columns_counted_twice``.
   * - 72
     - The first whole-stage rule held every net with two fingers a row between it and the rail. A net whose N side is two separate devices of different widths could then never stand whole, since fingers of different widths cannot share diffusion, and placement of such a circuit was proven infeasible, though it is a legal circuit. The rule also carried a guard against a stage with no column to stand in, which no circuit can reach.
     - major
     - The rule holds only a net that one device folded into two fingers or more keeps from the rail in each row; the fingers of one device have one width. The unreachable guard is gone. nq_tbufq_2's and the crossing probes' models are unchanged.
     - ``tests/test_channel.py::test_separate_devices_need_not_stand_whole``. ``test_stage_that_cannot_stand_whole_refused`` now fails and is listed in signoff/pending.

11.2 Results
------------

The figures come from ``tests/benchmark_synthesis.py`` on this change, one process a cell with all fourteen at once on the 8-core machine, so the wall times include waiting for a core. nq_tinv_1, the NAND, NOR, three-input NAND and or-and-invert probes, the two inverter probes and the output-stage probe route at the widths of section 10.2 in one try each, with the same work to within 0.1 unit except the probe of two inverters (6.4 units, against 5.5), whose first placement now stands 0.365 um further left. The cells whose tries or work changed are below.

.. list-table::
   :header-rows: 1
   :widths: 18 16 8 8 10 8 10 8 14

   * - Cell
     - Kit cell (sites)
     - Sites
     - Tries
     - Widenings
     - Work
     - Before widening
     - Time (s)
     - Before (sites, tries)
   * - nq_tbufq_2
     - sg13g2_ebufn_2 (10)
     - 11
     - 1
     - 0
     - 14.9
     - none
     - 710
     - none, 1
   * - nq_mux2i_1
     - sg13g2_mux2_1 (10)
     - 9
     - 3
     - 1
     - 33.2
     - 22.2
     - 776
     - 9, 3
   * - and-or-invert
     - sg13g2_a21oi_1 (5)
     - 5
     - 1
     - 0
     - 5.0
     - none
     - 400
     - 5, 2
   * - tri-state inverter, drive 2
     - sg13g2_einvn_2 (9)
     - 8
     - 1
     - 0
     - 9.7
     - none
     - 587
     - 8, 2
   * - exclusive or
     - sg13g2_xor2_1 (8)
     - none
     - 4
     - 1
     - 60.0
     - 46.9
     - 1026
     - none, 4

nq_tbufq_2's try has 276 poly nodes, 465 Metal1 nodes, 396 pads and 164,777 spacing pairs; its spacing table took 342 s in the benchmark, with the other thirteen runs sharing the machine, and 101 s in a ``python -m nuthatch build`` beside one other build, against 388, 527, 639, 314,717 and 188 s for the 10-site try of section 10.2. nq_mux2i_1 keeps its width but its layout changed: its 9-site order has S and SN swapping (finding 69), and it passed drc, lvs, lef and abutment in the scratch run above. Its committed LEF is rebuilt.

12. nq_tbufq_2 characterised
============================

nq_tbufq_2 is characterised at the three corners on the netlist that ``signoff extract`` writes, in the same ngspice session as nq_tinv_1, and its Liberty, Verilog model (bufif1) and datasheet are committed. Its noise bench noise_nq_tbufq_2 runs at every corner on the extracted netlist beside the extracted sg13g2_ebufn_2, both at 20 fF. The tied-gate fault (tests/faults/tbufq_tied.patch) renames NG to PG on every device, so the NAND and the NOR drive one net that gates both output devices. Its build synthesises the patched netlist and extracts it again; the tied copy routes at 10 sites in one try.

The figures below come from ``signoff run signoff/nq.toml`` on this change, run on 2026-12-24 on the 8-core machine; the clean-clone CI run of the change on two cores gave the same figures to every printed digit. The good cell's are those of noise_nq_tbufq_2 in that run, and the tied copy's are those of the fault tbufq_tied, whose run of the same bench on the rebuilt copy is part of it. Shoot-through is in fC and peak VDD current in uA.

.. list-table::
   :header-rows: 1

   * - corner
     - shoot-through
     - tied copy
     - sg13g2_ebufn_2
     - peak current
     - tied copy
     - sg13g2_ebufn_2
     - delay ratio
   * - typ_1p20V_25C
     - 0.0004
     - 1.69
     - 0.0071
     - 227
     - 373
     - 207
     - 0.98
   * - slow_1p08V_125C
     - 0.0027
     - 0.45
     - 0.0187
     - 173
     - 212
     - 118
     - 1.00
   * - fast_1p32V_m40C
     - 0.0002
     - 5.25
     - 0.0079
     - 363
     - 622
     - 356
     - 0.95

The binding row tbufq_2_shoot_through (at most 0.1 fC) holds at every corner, with the least margin at the slow corner (0.0027 fC), and the tied copy fails it at every corner, by the least at the slow corner (0.45 fC). The good cell's figures equal those of the scratch run of section 11 to the digits given there. ``tests/test_crosscheck.py`` runs the bench on the tied schematic at the typical corner and a deck with the output devices' probes written by name, and the two give 1.68 fC within 5 % of each other. The peak VDD current is above the kit cell's at every corner (ratios 1.10, 1.47 and 1.02), which the stretch row nq_tbufq_2_peak_ratio prints as missed; no binding row holds it. A scratch run of the bench on the extracted netlist at each corner, which is not kept, took the greatest current in each edge's 2 ns window. At the typical and slow corners nq_tbufq_2's greatest current comes at the disable edge with A high (227 and 173 uA), where EN falling turns on the enable inverter's PMOS and the NAND's parallel PMOS together, so ENB and PG, the output PMOS gate, are both charged from VDD. sg13g2_ebufn_2 draws at most 23 uA at that edge, and its greatest current comes at its data and enable edges. At the fast corner the rising data edge sets the peak of both cells (363 and 356 uA).

12.1 Findings
-------------

The table below lists the fault that this change showed, with its fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 78
     - The datasheet wrote under every disable table that a disable delay can be negative because the output transistor gated by the enable pin turns off first. nq_tbufq_2 has no negative disable delay, and no output transistor of it is gated by the enable pin.
     - minor
     - The sentence is written only where a delay of the cell's typical disable tables is negative, and it gives the reason that holds for any cell: the output current has fallen to 10 % before the enable reaches 50 %.
     - ``tests/test_datasheet.py::test_markdown_of_built_cell`` (nq_tinv_1 keeps it) and ``test_markdown_of_tri_state_buffer`` (nq_tbufq_2 has none).

13. Spacing tables in bulk, and pytest on two cores
===================================================

This change answers row 75 of the design review of the architecture: the spacing table took most of every synthesis, and pytest ran on one core and synthesised cells that the build had synthesised already.

13.1 The table
--------------

nuthatch/spacing.py now builds the table in bulk. Each item's box on each layer is a row of a numpy array, candidate pairs come from one join of boxes over a grid of 0.2 um buckets, and the flags, the gaps between close shapes, the items that cover a gap alone and the pairs that cover it together are computed over all pairs at once. Runs and L's along a pair's own lines are still found one pair at a time, and so is the klayout.db measurement of a fill merged with its pair, which is made once for each arrangement of boxes relative to the pair's first box (13,084 arrangements for nq_tbufq_2's 39,897 options beside pads and pins). The reference-cycle collector is held off while the table's 2.8 million option sets of nq_tbufq_2 are made; in a scratch run it took about 6 s of the table's time.

tests/cases/spacing/make_tables.py wrote the grids and tables of nq_tinv_1, nq_mux2i_1's first try, nq_tbufq_2 and nq_nand2_probe with the code of main e51d76a, and ``tests/test_spacing.py::test_table_equals_committed`` holds the new table equal to each, pair for pair: the touch, close, bad and clash pairs, the barred items, and each close pair's fill options in their order. A table changed by one pair or by the order of one pair's options is refused (``test_changed_table_found``).

The benchmark below ran ``tests/benchmark_synthesis.py`` on 2026-12-24 on the 8-core machine, one core each: before, on a checkout of e51d76a with the new benchmark script copied in, and after, on 869d0e0, at the same time on another core, while pytest ran on two further cores. Every cell and probe kept its width, tries, widenings and work. Table and wall times are in seconds, summed over the tries.

.. list-table::
   :header-rows: 1

   * - cell or probe
     - tries
     - spacing pairs a try
     - table before
     - table after
     - wall before
     - wall after
   * - nq_tinv_1
     - 1
     - 30,184
     - 7.6
     - 1.8
     - 32.8
     - 26.1
   * - nq_tbufq_2
     - 1
     - 164,777
     - 61.1
     - 11.2
     - 131.6
     - 84.5
   * - nq_mux2i_1
     - 3
     - 80,047, 80,047, 50,004
     - 77.0
     - 11.8
     - 193.0
     - 123.7
   * - nq_aoi21_probe
     - 1
     - 42,347
     - 14.4
     - 2.0
     - 29.2
     - 17.5
   * - nq_inv2_probe
     - 1
     - 23,290
     - 7.0
     - 1.0
     - 24.5
     - 18.0
   * - nq_inv3_probe
     - 1
     - 42,431
     - 16.3
     - 2.4
     - 37.2
     - 27.0
   * - nq_nand2_probe
     - 1
     - 23,150
     - 8.1
     - 1.2
     - 26.6
     - 17.7
   * - nq_nor2_probe
     - 1
     - 23,092
     - 6.1
     - 1.1
     - 13.3
     - 10.0
   * - nq_nand3_probe
     - 1
     - 42,148
     - 13.8
     - 2.0
     - 35.5
     - 24.0
   * - nq_oai21_probe
     - 1
     - 42,259
     - 19.8
     - 2.3
     - 38.8
     - 20.1
   * - nq_xor2_probe
     - 4
     - 111,019, 107,599, 107,759, 76,293
     - 159.0
     - 25.7
     - 417.2
     - 301.0
   * - nq_tinv2_probe
     - 1
     - 59,866
     - 17.3
     - 2.7
     - 56.4
     - 43.2
   * - nq_mux2i_probe
     - 3
     - 80,047, 80,047, 50,004
     - 69.0
     - not built
     - 187.7
     - not built
   * - nq_stage_probe
     - 1
     - 46,756
     - 18.6
     - 2.6
     - 39.8
     - 25.4

The thirteen netlists that are built took 738.1 s one after another on one core, against 1,263.4 s for the fourteen before. nq_mux2i_probe, whose netlist is nq_mux2i_1's, is no longer built as a probe, since the library cell covers it. nq_tbufq_2's table is 5.5 times faster (61.1 to 11.2 s), short of the tenfold target of row 75. Of its 11.2 s, about 3 s are the klayout.db measurements of merged fills (about 0.2 ms each; one check of all of them in one region took longer), about 2.4 s the making of the option sets, and most of the rest the joins of gaps and corner strips with the boxes near them. A scratch run of the old code's table alone, earlier on the same day, took 72 s, so the machine's load moves these figures by about a fifth.

13.2 Tests on two cores
-----------------------

``make test`` runs pytest with pytest-xdist on two workers, and tests/conftest.py keeps the files whose tests share syntheses (tests/test_layout.py and tests/test_synth.py) in one worker. A session fixture synthesises each netlist that the tests need once, and the tests that read nq_tinv_1's GDS and LEF read those that ``make`` built; ``test_second_build_is_byte_identical`` draws the session's synthesis again and holds it equal, byte for byte, to the build's. The nor2 probe was synthesised twice in the tests before, once for its fixture and once for its log.

13.3 Findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 75
     - The ledger of 60 counts solver work only, and the spacing table took 17.3 s of nq_tinv_1's synthesis and 88 to 131 s of nq_tbufq_2's, so two cells used most of the synthesis budget; pytest ran on one core and synthesised cells that the build had drawn.
     - blocker
     - The table is built in bulk with the same pairs (section 13.1), pytest runs on two workers with one synthesis a session (section 13.2), and ``make benchmark`` prints each cell's table time and the sum against the budget of nine cells and the probes in 8 minutes on two cores.
     - ``tests/test_spacing.py::test_table_equals_committed`` on four committed grids; the benchmark of section 13.1; .ci/run on two cores in each closing note. The tenfold speed of nq_tbufq_2's table is not reached (5.5 times).
   * - 79
     - Two ngspice runs sharing two cores spun: a deck that takes 1 s alone took about 110 s when pytest's two workers each ran one, because libgomp's threads wait by spinning. The decks of tests/test_crosscheck.py also ran without OMP_NUM_THREADS=1.
     - major
     - Every ngspice run of the project takes its environment from ``nuthatch.bench.spice_environment``: one OpenMP thread, OMP_WAIT_POLICY=PASSIVE. .ci/run exports OMP_WAIT_POLICY=PASSIVE for the runs that signoff makes.
     - tests/test_crosscheck.py, tests/test_bench.py and tests/test_char.py on two workers took 16 s, against 4 to 5 minutes before the fix.

The datasheet finding of section 12, first numbered 73, is now 78, because rows 73 to 77 are those of the design review of the architecture.


14. nq_mux2i_1 characterised
============================

nq_mux2i_1 is characterised at the three corners with nq_tinv_1 and nq_tbufq_2, and its Liberty, Verilog model and datasheet are committed. Its noise bench noise_nq_mux2i_1 runs beside sg13g2_mux2_1 at 10 fF at every corner. sg13g2_mux2_1 does not invert, so cells.toml maps Y to !X, and the bench times the kit's X at the same input edges as Y, switching the other way (``tests/test_bench.py::test_delay_in_the_output_sense`` and ``test_delay_in_the_wrong_sense_fails``, each in both senses). The fault tests/faults/mux_swap.patch exchanges S and A0 at every gate. Its rebuilt copy routes at 9 sites in three tries, and the Verilog comparison catches it: ``caught by logic:nq_mux2i_1/typ_1p20V_25C/liberty/Y: 7 of 28 steps differ``.

The figures below are those of ``python -m nuthatch noise nq_mux2i_1`` on 2026-12-24, which runs the bench that ``signoff`` runs. A full ``signoff run signoff/nq.toml`` of the same sources printed the same ratios, 686.35 at the typical corner and 1.47839 at the slow corner. Shoot-through is in fC, peak VDD current in uA and the mean delay in ps.

.. list-table::
   :header-rows: 1

   * - corner
     - shoot-through
     - sg13g2_mux2_1
     - peak current
     - sg13g2_mux2_1
     - mean delay
     - sg13g2_mux2_1
   * - typ_1p20V_25C
     - 15.0
     - 0.022
     - 245
     - 181
     - 105.3
     - 139.6
   * - slow_1p08V_125C
     - 13.5
     - 0.031
     - 164
     - 111
     - 157.6
     - 213.1
   * - fast_1p32V_m40C
     - 17.5
     - 0.098
     - 340
     - 303
     - 74.8
     - 96.8

nq_mux2i_1 is a quarter faster than the kit cell at every corner, and its LEF area is 10 % smaller (9 sites, 16.33 um2, against 18.14 um2); the stretch row nq_mux2i_1_area, which signoff measures at the bounding box with the well and rails, reads 21.07 um2 and is missed. It misses both of its stretch rows. Its shoot-through is 180 to 690 times the kit cell's, and its peak current 1.12 to 1.48 times. A scratch run split the typical corner's shoot-through by edge. Each edge of a selected data input that switches Y passes 1.05 to 1.23 fC, and each edge of S passes 1.17 to 1.42 fC. Edges that leave Y as it is pass 0.11 to 0.36 fC. By the netlist, on an S edge the gated inverter that S turns on conducts before SN, one inverter delay later, turns the other off. The data inputs drive the output devices' gates directly with the bench's 100 ps ramps, while sg13g2_mux2_1 drives its output devices from an inner node. No binding row covers these figures; the stretch rows nq_mux2i_1_qst_ratio and nq_mux2i_1_peak_ratio print them as missed.

The case of row R1 is run on the built cell in ``tests/test_mux.py``. With A0 high and A1 low, S switches each way at the typical corner, at the grid point of 0.1 ns slew and a 10 fF load. The charge drawn through each input's source over the edge is taken with ngspice's meas and compared with C * VDD, where C is the pin's capacitance in the typical Liberty. While S rises, A0 and A1 draw 1.59 and 1.71 fC against 3.03 and 3.06 fC, and S draws 7.80 fC against 8.28 fC; while S falls, they draw 1.60, 1.69 and 7.82 fC. The data pins draw no more than their gate charge, so brief:mux_data_current leaves signoff/pending. The select pin's charge is within 6 % of its hand figure, which ``test_select_charge_near_its_gate_charge`` holds within a factor of 1.5.

15. The bus block
=================

bus4 (doc/bus4.rst) is placed and routed by the OpenROAD flow scripts from its structural netlist with the views that ``make`` builds, and signoff's routed check passes its DRC and LVS and finds every built row cell used as drawn. The first runs of its testbench and flow found the faults below. The flow follows section 12 of the architecture, and the rows say where a setting differs from it.

15.1 Findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 26 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 80
     - With the bus declared as a vector, the keepers held nothing in Icarus. After each driver's enable went off the bus read zzzz and the readout x, and 320 of 640 vectors failed, though the kit's sg13g2_sighold model was compiled with DISPLAY_HOLD. A scratch case with one bufif1 and one keeper held its value on a scalar net and lost it on one bit of a two-bit vector, so Icarus does not join an inout port to a bit of a vector.
     - major
     - The bus bits are the scalar nets bus0 to bus3.
     - The testbench's hold vectors in ``make block`` and ``tests/test_block.py::test_block_passes``.
   * - 81
     - ADDITIONAL_LIBS is not read on the ihp-sg13g2 platform, whose LIB_FILES are its typical Liberty and ADDITIONAL_TYP_LIBS. With the nq Liberty given as ADDITIONAL_LIBS (section 12) the flow warned that nq_tbufq_2, nq_tinv_1 and nq_mux2i_1 had no Liberty cell (ORD-2011).
     - major
     - block/config.mk gives the typical Liberty as ADDITIONAL_TYP_LIBS.
     - The flow's 6_finish.rpt, whose worst paths pass through the nq cells; ``tests/test_block.py::test_bus_driver_matches_liberty``.
   * - 82
     - set_dont_touch on every net of the hook took in VDD and VSS as well, once global_connect had made them, and the grid step then stopped (ODB-0376, bterm on a dont_touch net).
     - minor
     - block/floorplan.tcl sets dont_touch on every net but VDD and VSS.
     - ``make block``.
   * - 83
     - The platform's grid puts a TopMetal ring 4.5 um outside the core and TopMetal straps at a 75.6 um pitch, which want a core far larger than this block's 32.64 by 26.46 um.
     - minor
     - block/pdn.tcl joins the Metal1 rails with vertical Metal4 straps, which are the supply pins.
     - signoff's routed LVS, which matches every device with VDD and VSS joined.
   * - 84
     - The flow run as a sub-make inherited the project's parallel jobs and stopped at once: no rule made 2_1_floorplan.sdc, because the flow's steps do not name every file they need.
     - minor
     - The Makefile runs the flow with one job.
     - ``make block`` in CI.
   * - 85
     - The probes of section 12 needed SKIP_REPORT_METRICS = 1, because the metrics report stopped with a Tcl domain error on a chain of four cells. On bus4 the whole flow with the metrics report ran without error, and that report (6_finish.rpt) is the block's only timing report.
     - minor
     - The setting is left out, so the flow writes its timing report.
     - ``make block`` prints the worst slack from 6_finish.rpt.

The platform's own tracks (Metal1 at a 0.48 um and Metal2 at a 0.42 um pitch, unlike the technology LEF) were also tried in a scratch run. The block routed with them as well, with 8 violations after the first pass of detailed routing and none after the second, against 1 and none with the technology LEF's tracks, so the tracks of section 6 stay without a finding.

16. Side states of the Liberty arcs
===================================

The table below gives the fault that this change mended.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 26 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 86
     - nq_mux2i_1's S arc, swept in one state, listed 489 ps where the other takes 800 ps (2 ns, 50 fF), and six switching cases lacked energy.
     - major
     - Every state is swept, tables bound them pointwise, energy per state.
     - ``tests/test_side_states.py``

17. Time step of held runs
==========================

The table below gives the fault that this change mended.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 26 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 87
     - nq_tbufq_2's 0 to Z disable (fast, 2 ns, 4 fF) listed 165.5 and 83.2 ps against 150.3 and 58.0 ps: held runs stepped a fiftieth of the ramp.
     - major
     - Held runs step at most 1 ps.
     - ``tests/test_held_step.py``
