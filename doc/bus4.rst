..
   ============================================================================
   doc/bus4.rst    datasheet of the bus block
   ============================================================================

==============================
bus4: 4-bit tri-state bus
==============================

bus4 is a small block built from the nq cells to show that they work together in a routed design. Four drivers share a 4-bit bus, each bit of the bus has a keeper, and a tree of multiplexers reads one bus bit out. The netlist, block/bus4.v, is written as source and placed and routed as written, with no synthesis, buffering or resizing. While nq_keep_1 is not built, the kit's sg13g2_sighold keeps each bus bit.

1. Cells
========

The block holds the instances below. Drivers 2 and 3 invert, so their data ports carry the complement of the value that they put on the bus. The two levels of nq_mux2i_1 each invert, so y has the sense of the bus.

.. list-table::
   :header-rows: 1
   :widths: 18 18 10 54

   * - Part
     - Cell
     - Count
     - Connection
   * - drivers 0 and 1
     - nq_tbufq_2
     - 8
     - Z to bus bit k, A to d0[k] or d1[k], EN to en[0] or en[1]
   * - drivers 2 and 3
     - nq_tinv_1
     - 8
     - Z to bus bit k, A to d2_n[k] or d3_n[k], EN to en[2] or en[3]
   * - keepers
     - sg13g2_sighold
     - 4
     - SH to bus bit k
   * - readout, first level
     - nq_mux2i_1
     - 2
     - A0 and A1 to bus bits 0 and 1, or 2 and 3, S to sel[0]
   * - readout, second level
     - nq_mux2i_1
     - 1
     - A0 and A1 to the first level's outputs, S to sel[1], Y to y

The bus bits are the scalar nets bus0 to bus3. Icarus does not join an inout port to one bit of a vector, so a keeper on bus[k] held nothing in simulation.

2. Ports
========

The block's ports are listed below. Every enable is active high.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - d0[3:0]
     - input
     - data of driver 0, put on the bus while en[0] is high
   * - d1[3:0]
     - input
     - data of driver 1, put on the bus while en[1] is high
   * - d2_n[3:0]
     - input
     - complement of the data of driver 2, whose inverse is put on the bus while en[2] is high
   * - d3_n[3:0]
     - input
     - complement of the data of driver 3, whose inverse is put on the bus while en[3] is high
   * - en[3:0]
     - input
     - one-hot driver enables
   * - sel[1:0]
     - input
     - number of the bus bit read out
   * - y
     - output
     - the bus bit that sel selects

At most one enable may be high. With none high, the keepers hold the value last driven. With two high, two drivers fight on every bus bit where their data differs.

3. Testbench
============

block/bus4_tb.v runs on the cells' Verilog models in verilog/ and on the kit's sg13g2_stdcell model, compiled with -DDISPLAY_HOLD, since without it the kit's sg13g2_sighold model holds nothing. For each driver and each of the 16 data values, it turns that driver's enable on while every other driver's data is the complement, and compares the bus and y at each of the four selects. It then turns the enable off, changes every driver's data to the complement, and compares again, so the keepers must hold the value. It fails on any mismatch, and at once on an x or z on the bus or at y while a driver is on. `make block` runs it with block/testbench.sh, which stops when a model file is missing.

In `make block` on 2026-12-25 the testbench compared 640 vectors with no mismatch. tests/test_block.py runs it on the block as committed and on copies: with the select wires of read_0 and read_2 swapped (tests/faults/bus4_select_swap.patch), with input A0 of read_0 left open (tests/faults/bus4_open_input.patch), with one model file removed, with the kit missing and with a netlist cut short. Every copy fails.

4. Layout
=========

block/config.mk runs the OpenROAD flow scripts on the ihp-sg13g2 platform with the nq cells' LEF and GDS from build/ and their typical Liberty. block/floorplan.tcl joins VDD and VSS and then sets every cell and signal net dont_touch before the floorplan step, whose eliminate_dead_logic would otherwise remove the extra drivers of each bus bit and the keepers. The routing tracks follow the technology LEF (horizontal Metal1, Metal3 and Metal5 at 0.42 um, vertical Metal2 and Metal4 at 0.48 um). The supply grid of block/pdn.tcl joins the Metal1 rails with vertical Metal4 straps 1.2 um wide, a VDD and a VSS strap every 15.36 um, which are the block's supply pins, since the platform's TopMetal ring wants a larger core. Only the kit's fill cells fill the rows, because its decap cells break M1.b.

The routed block's figures are given below, from `make block` on 2026-12-25 on the eight-core machine with the flow limited to two threads. The flow in .ci/run on a clean clone of main a7e3437, pinned to two cores, wrote the same timing report, byte for byte, and took 58 s.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - die
     - 48.00 by 41.58 um (1,995.8 um2)
   * - core
     - 32.64 by 26.46 um, seven rows of 68 sites (863.7 um2)
   * - cell instances
     - 23, with 156 fill cells (179 in all)
   * - cell area
     - 317.5 um2, 36.8 % of the core
   * - routing
     - 549 um of signal wire on Metal2 and Metal3 with 122 vias; one violation after the first pass of detailed routing, none after the second
   * - flow's wall time
     - 54 s

In `signoff run signoff/nq.toml` on 2026-12-25, the routed check found no violation of the kit's KLayout DRC on build/block/6_final.gds, matched all 190 devices in LVS, and found nq_tinv_1, nq_tbufq_2 and nq_mux2i_1 used as now drawn. The six cells of the library that are not built yet are not used, and signoff/pending lists each of them under the routed check.

5. Timing
=========

block/bus4.sdc times the ports against a virtual clock of 2 ns, since the block has no clock of its own, with 0.2 ns input and output delays, sg13g2_buf_2 driving every input and 10 fF on y. The flow's final report (6_finish.rpt) times the routed block with the parasitics that OpenRCX extracted, at the typical corner only (nq_typ_1p20V_25C.lib and the kit's typical Liberty). Its figures from the run of section 4 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - worst setup slack
     - 0.96 ns, from en[2] through drv2_1, bus1, read_0 and read_2 to y
   * - worst hold slack
     - 0.53 ns, from sel[1] through read_2 to y
   * - critical path delay
     - 0.84 ns, with the 0.2 ns input delay
   * - slew, capacitance and fan-out violations
     - none
   * - total power
     - 40.7 uW, at the report's default activity

Each bus bit carries a load of about 50 fF, of which the keeper's SH pin is 27 fF. tests/test_block.py recomputes the worst path's bus load from the Liberty pin capacitances and the net's SPEF total (47.2 fF against the report's 0.05 pF) and the driver's enable delay from its Liberty table at that load and the report's input slew (0.327 ns against 0.32 ns).
