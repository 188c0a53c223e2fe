..
   ============================================================================
   doc/design_review.rst    design review record of the nq library
   ============================================================================

==============================
nq library: design review
==============================

1. Layout path
==============

The layout path places the fingers of each row together with one poly contact pad for every gate net, then routes poly stubs, contact cuts, Metal1 wires and pins on a grid of the contact, pad and Metal2 track columns. These parts of it go beyond the architecture as it was first reviewed:

- every diffusion contact keeps one cut and may add the others, so that a wire can pass a strap that stops short
- placement fixes one pad for each gate net, keeps it 0.395 um from other gates and 0.48 um from other pads, keeps a Metal2 crossing free near each input's pad, and keeps other pads out of the Metal1 passage of each net that joins N and P diffusion
- when routing is proven infeasible, the three gaps that hold most nets of the reduced conflict are each tried with one Metal1 pitch added, and the first that routes is kept

The change was reviewed after its first commit, apart from the work that made it. Each case below was worked on the synthesiser with the kit's DRC and LVS through ``signoff``.

2. Findings
===========

The table below lists each fault that the review showed, with its fix and the test or run that covers it.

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
     - ``test_drawn_gate_is_clean`` on the NAND, NOR and three-finger inverter cases; ``signoff`` drc on nq_tinv_1.
   * - L2
     - A VSS contact cut down to its one kept cut still ended at y 1.03 um in the 0.74 um N band, 0.15 um from a track 3 wire, so no wire could pass it. An and-or-invert cell stayed infeasible at 8 sites.
     - major
     - A rail contact's cuts start Cnt.c from the band edge on the rail side, so the kept cut ends at y 0.98 um.
     - ``test_aoi21_routes``, which still fails and stands in signoff/pending.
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

One cut in place of two adds about 8.5 ohm on a 0.74 um device (17 ohm a cut in the kit's typical extraction rules). A probe deck of nq_tinv_1 at 10 fF with one cut on all four output-path contacts, which is not kept in the repository, moved the typical delays by under 0.3 ps, so the change was kept. The Liberty of nq_tinv_1 will be characterised on the extracted netlist, which holds the cuts as drawn.

3. Why the packed tri-state inverter could not route
=====================================================

The placement of the first model put nq_tinv_1 in 4 sites, with the P gate of ENB and the N gate of EN in one column between the A gate at 0.31 um and the EN gate at 0.51 um. A pad on the ENB gate overlaps the end of the EN gate below it, and a pad beside it lies within Gat.b of a neighbouring gate, so ENB had no pad. The input pins were also blocked, because a strap beside a Metal2 track column left no room for a pin. Modelling the pad row and the input pin crossings in placement removes both causes, and nq_tinv_1 routes at 6 sites.
