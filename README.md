# nuthatch

nuthatch is a layout synthesiser for IHP SG13G2. It reads a transistor netlist of one cell and draws a row cell that drops into the 3.78 um rows of sg13g2_stdcell, with its GDS and LEF, then characterises the extracted cell in ngspice for its Liberty, Verilog model and datasheet. The library that it builds is called nq and holds tri-state and multiplexer cells for mixed-signal designs, where they must sit beside RF and analog blocks without disturbing the shared supplies.

Placement and routing are each solved as a constraint model with OR-Tools CP-SAT, which the request allowed in place of z3. The solver runs with one worker, a fixed seed, presolve probing off (it took about three quarters of the work of a routing proof) and a work limit that is a count, not a time, so the same sources give byte-identical GDS and LEF on any machine. Only an optimal result gives a layout. A time-out, an unknown result or an infeasible model stops the build with an error and writes no file.

## 1. Use

Two commands cover normal work. Both are run from the repository's root.

| command     | does                                                                                   |
|-------------|----------------------------------------------------------------------------------------|
| `make`      | sets up the virtual environment in .venv if it is missing, then builds, extracts and characterises every cell and writes its views under build/ |
| `make test` | builds, places and routes the bus block, runs pytest on two workers, runs `signoff run signoff/nq.toml` and the drc, lvs and lef checks of signoff/probes.toml, then prints signoff/pending |

A single cell can be built with `python -m nuthatch build spice/CELL.spice --out build`, and `make layout` builds only the GDS and LEF of the drawn cells (nq_tinv_1, nq_tbufq_2 and nq_mux2i_1). All three are characterised. `make probes` builds the layout engine's probe cells of tests/cases/layout into build/probes. `make benchmark` prints, for each drawn cell and each probe, each try's line, the work of each solve, and a summary of the width, tries, widenings, work, work spent before the first widening, spacing-table time, wall time with graph building and spacing pairs of each try, then the sum of the wall times beside the synthesis budget of nine cells and the probes in 8 minutes on two cores, and the characterisation time of each corner on one core; it reports and never fails on time. `make block` runs the bus block's Icarus testbench and places and routes the block with the OpenROAD flow scripts in build/block/flow, leaving 6_final.odb, 6_final.gds and the flow's timing report 6_finish.rpt in build/block (doc/bus4.rst). `make views` copies the built LEF, Liberty, Verilog and datasheets into lef/, lib/, verilog/ and doc/, and is run only when a change is meant to move the committed views. `make clean` removes build/. Make runs as many jobs as the machine has cores, so the three corners are characterised side by side.

## 2. Netlists

Each cell is one `.subckt` in spice/CELL.spice, written as source, with sg13_lv_nmos and sg13_lv_pmos instances and its ports in the order outputs, inputs, VDD, VSS. A `*.PININFO` line inside the subcircuit marks every port I, O or B, as the kit's netlists do, and the rails are B. An input pin must drive transistor gates only, because current that enters a cell through a source or drain would flow through the driving cell's supply, where no bench of this cell sees it, so the reader refuses a pass-gate input. Placement and the writer draw every gate at Gat.a (0.13 um), so the reader refuses any other length. A device wider than its band is folded into fingers, or into the ng fingers given, and m= is refused. Every refusal names the file and line and writes no file.

## 3. Synthesis

Placement orders the fingers of each row and fixes the gate and diffusion contact columns. The fingers of one device stay in order, and each finger stands toward the rail side of its band (N diffusion from y 0.71 um, P to 3.07 um, wider fingers against the band's rail edge), so narrow fingers leave a wide gap between the rows. It chooses no pad or pin, and keeps only a lower bound on the width that the pads need.

Placement also counts what routing must pass. A signal net passes a column when it has terminals on both sides of it and none at it, where a gate net's terminals are its gate columns and a diffusion net's are its contact columns. Rails and internal nets on shared diffusion never count. The count at each gate and contact column of each row is its channel density, and it may not exceed the column's capacity, which is the number of Metal1 and poly rows that another net could use there (nuthatch/channel.py). A column where a signal net's P and N contacts stand together between VDD contacts in the P row and VSS contacts in the N row is closed. It is counted as if the net joined its contacts between the rail straps, so only the Metal1 rows between its kept straps and the rails' and the poly rows clear of the gate ends beside it remain, and the gate nets beside it pass on their own gates' ends. A routing may instead take the net over its own diffusion past a rail contact, so this bound is not proven. With full-band fingers (1.12 and 0.74 um) no row remains, so no other net may cross, while fingers of half that width leave four. An output stage stands whole: a net that one device folded into two fingers or more keeps from the rail in each row, such as Z of nq_tbufq_2, has its P and N contacts at one x, each shared by two fingers, as sg13g2_ebufn_2 draws its output. Two nets swap rows when one stands in the P row and the other in the N row at one column, and the other way round at another. Placement minimises, in this order, sites, the greatest density, the summed density, the swapping pairs, unshared gate columns, the span of each net and diffusion breaks. The summed density counts a P and an N column that coincide once, taking the greater of their two counts: the gate columns of a P and an N slot that stand together, and their own contacts on the same side (`coincident` and `summed` in nuthatch/channel.py); a contact at the x of the other row's contact on the other side of its slot is still counted twice.

Routing then decides everything that connects the devices on a grid of GatPoly and Metal1 nodes: poly stubs, poly contact pads, diffusion contact cuts beyond the one each contact keeps, Metal1 wires and one pin a port at a crossing of a Metal1 track (2 to 7) and a Metal2 column. Metal1 runs on the tracks and on rows that pass each contact's kept strap at exactly M1.b, above and below it, so that two wires cross the gap between signal straps and one passes under the N straps. Poly runs on the rows under and over the diffusion, on rows at the poly pitch across the gap and on rows at each Activ edge; the edge rows of the pieces of diffusion that reach furthest into the gap cross the cell, and those of narrower pieces reach only over their own columns and one pad pitch (0.48 um) beyond. A pad may stand on any poly node where its poly keeps Gat.d and its cut Cnt.e from the diffusion, so a gate net takes a pad at any of its gate columns. Pads meet M1.d on their own (0.26 by 0.35 um, either way round) or, at 0.26 by 0.16 um, with the wire they touch. Every pair of items that would break a spacing rule is in a table computed once from the rule table, and two close items of one net are used together only when the gap between them is filled, or, for items apart on both axes, when used items turn round a concave corner of the gap. A fill beside a pad or a pin, which are wider than a wire, is measured on the merged shapes with klayout.db. The table is built in bulk (nuthatch/spacing.py): each item's box on each layer is a row of a numpy array, pairs come from one join of boxes over a grid of 0.2 um buckets, and flags, gaps and the shapes that cover them are computed over all pairs at once; only a pair's runs and L's along its own lines, and the klayout.db measurement of merged shapes, which is made once for each arrangement of boxes relative to the pair, are taken one pair at a time. tests/test_spacing.py holds it equal, pair for pair, to the tables of four grids that the code before it wrote (tests/cases/spacing, with the script that wrote them). The model is solved first with no objective, inside each net's bounding box and one Metal1 pitch around it and then without the boxes, and a second solve shortens the wires and is kept only when optimal. When routing is proven infeasible, the conflict is reduced to a least set of nets, and the fingers that carry those nets are placed again at the same width with a cut that excludes their arrangement and its mirror image. A set of nets is solved on a model of its own items, so a conflict is proven on a small model. A new placement on which the last conflict still cannot route counts as unroutable without a routing of every net, and no reduction is spent on it. When the conflict repeats, when the cuts leave no placement or after four cuts, the loop widens instead: every net with a contact column inside the span of a conflict net gets one Metal1 pitch more room at each of its contact columns, wherever placement puts them, and placement starts again at the least width. After four widenings the build fails and names the last conflict. Each cell has 60 units of solver work over all its solves. A build prints one line a try, with its width, greatest density, swaps, room, cuts, status, work and routing model (poly and Metal1 nodes, pads, spacing pairs and the spacing table's time), and one line a widening with the work spent so far.

## 4. Characterisation

Each cell's function, drive and nearest kit cell are given in cells.toml, in Liberty's syntax. `signoff extract signoff/nq.toml` writes the extracted netlist build/extracted/CELL.spice, and `python -m nuthatch characterise --corner CORNER CELL...` simulates it with the kit's models in one ngspice process a corner, single-threaded, in build/char/CORNER/. Every run is listed in advance, so the count of runs is fixed and no run is stopped on time. A run whose transient stops short, an ngspice error, a missing or garbled waveform and a threshold that is never crossed each stop the build.

The corners are those of the specification.

| corner          | models | VDD    | temperature |
|-----------------|--------|--------|-------------|
| typ_1p20V_25C   | mos_tt | 1.20 V | 25 C        |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C       |
| fast_1p32V_m40C | mos_ff | 1.32 V | -40 C       |

Tables are 7 by 7, input slew by load. Slews are 0.02, 0.05, 0.1, 0.2, 0.5, 1 and 2 ns (20 to 80 % of a straight ramp), and loads are 2, 5, 10, 20, 50, 100 and 200 fF times the drive. Delays are taken at 50 % and slews from 20 to 80 %, as in the kit's Liberty. Each arc is swept over the whole table in every state of the other inputs in which its edge switches the output. Its delay and transition tables hold the greatest value over those states at each point, so one table without a when bounds every state, and its energy is written for each state under its own when, with both output edges. Every input edge is also simulated in every state of the other inputs at 0.1 ns and 10 fF times the drive, which gives the input capacitance and the energy of edges that leave the output alone. An enable arc starts with the output at the other rail. A disable arc is timed with the output held at half VDD, as another driver on the bus would hold it, from the enable's 50 % point until the cell's current into the output has fallen to 10 % of its driven value; its transition is the fall of that current from 90 to 10 %. That run takes time steps of at most 1 ps, since the current falls as fast as the cell lets go of the output however slow the enable. The three-state output's capacitance is the charge over the swing with the driver off. Leakage is the power from every source in each input state, and each arc's energy is the supply's, less leakage and, for a driven rise, the load's CV².

The typical Liberty gives each Verilog model its specify delays, taken at 0.1 ns and 10 fF times the drive. `python -m nuthatch datasheet CELL` writes the one-page datasheet build/doc/CELL.md with a picture of the layout, build/doc/CELL.svg. The datasheet gives the noise bench's figures at every corner and names the specification's binding rows on them, as signoff/nq.limits.toml states them.

## 5. Noise bench

The library is judged against the nearest kit cell on supply noise. benches/noise.py is a `signoff` command bench that runs once a corner on the extracted netlist, beside the kit cell named in cells.toml, which `signoff extract` writes to build/extracted/ the same way. Both cells carry the noise load of cells.toml and are driven from ideal sources with one fixed sequence of 100 ps ramps, 2 ns apart. Each input toggles away and back in every state of the others, so driven, floating and switching states all occur, and an enable of the opposite sense on the kit cell is driven inverted.

The bench prints these figures for both cells (the kit's with the prefix kit_) and as ratios.

| figure    | unit | meaning                                                                          |
|-----------|------|----------------------------------------------------------------------------------|
| qst_fc    | fC   | shoot-through: the integral of the lesser of the PMOS and NMOS channel currents of the output stage |
| peak_ua   | uA   | greatest current drawn from VDD                                                  |
| tpd_ps    | ps   | mean delay of the edges that switch the driven output; a kit cell of the other sense (kit pin written !X in cells.toml, as sg13g2_mux2_1 beside nq_mux2i_1) is timed at the same edges, switching the other way |
| energy_fj | fJ   | energy drawn from VDD over the sequence                                          |

The output stage is every transistor with an end on the output net, found by reading the netlist. Its channel current is the PSP model's ids, which is a magnitude, so each device counts only while the voltage across it drives current from VDD toward VSS. A ratio's denominator is never taken below 0.01 fC or 1 uA. The bench also stops if an input pin of either cell reaches a source or drain, because current that enters through an input would not be seen.

## 6. Folders

The folders follow the kit's own library layout, with the synthesiser as one Python package beside them.

| folder     | contains                                                               |
|------------|------------------------------------------------------------------------|
| nuthatch/  | the synthesiser: netlist reader, rule table, template, placement, routing, GDS and LEF writers, characteriser, Liberty, Verilog and datasheet writers, noise bench |
| benches/   | command benches that `signoff` runs for the specification's rows      |
| spice/     | cell netlists, written as source and never derived from layout         |
| cells.toml | each cell's function, drive and nearest kit cell                       |
| tech/      | the rule table and the row template, each with the script that makes it from the kit |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog views, which must equal the rebuilt ones |
| block/     | the bus block: its structural netlist, Icarus testbench, constraints and flow settings |
| doc/       | datasheets, the bus block's datasheet and the design review             |
| signoff/   | the sign-off configuration, the locked specification limits and the pending list |
| tests/     | pytest cases, with their inputs in tests/cases/ (netlists, layout probes and committed spacing tables) and planted-fault patches in tests/faults/ |
| build/     | everything that a build writes, never committed                        |

## 7. Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help` describes it), and ngspice. It is configured in signoff/nq.toml and runs the kit's DRC, LVS against the netlists in spice/, the LEF, abutment and originality checks, the logic, Liberty and arc checks against fresh ngspice runs, and the comparisons of committed and rebuilt views. Its routed check runs the kit's DRC and LVS on the routed bus block and asks that the block use every row cell as now drawn. It does not simulate disable arcs, the output's capacitance with the driver off or the enable pin's energy, so tests/test_crosscheck.py simulates each of them once more at 0.1 ns and 10 fF with a deck of its own and ngspice's meas. The same file runs the noise sequence on the schematic of nq_tinv_1 and on the tied-gate copy of nq_tbufq_2 that its fault patch makes, with the output devices' probes written by name, and holds the bench's four figures to each within 5 %. tests/test_side_states.py times nq_mux2i_1's select arc in both side states at 2 ns and 50 fF against the typical table, and counts the cases that switch an output and have no energy entry in each corner's Liberty. tests/test_held_step.py runs nq_tbufq_2's 0 to Z disable arc at the fast corner, 2 ns and 4 fF, as the characteriser does and again with a 0.25 ps step, and holds the characteriser's run and the fast Liberty to the finer run within 5 % or 2 ps. The last line of its output decides the result, and only SIGNOFF PASS means that the library is signed off. Items that are known to be open are listed in signoff/pending, one row each, and CI prints that list after every run. A second configuration, signoff/probes.toml, holds the probe cells to the kit's DRC and LVS and to the LEF check; they have no corners or models, so `make test` runs it with `--only drc,lvs,lef`, whose last line is SIGNOFF PARTIAL. Each planted fault is a [[fault]] entry: a patch under tests/faults/ that `signoff` applies to a copy of the project, rebuilds and must see fail the check that it names.

## 8. CI

.ci/run installs what is missing of make, patch, ngspice, iverilog and python3-venv with apt, checks that `signoff`, the ihp-sg13g2 kit, the OpenROAD flow scripts (FLOW_HOME, /opt/orfs/flow by default), openroad, yosys and klayout are on the machine, sets up .venv and runs `make test`. It exports OMP_WAIT_POLICY=PASSIVE, because ngspice's OpenMP threads otherwise spin while they wait, and two ngspice runs that share two cores then take about a hundred times longer; the project's own ngspice runs set it themselves (`spice_environment` in nuthatch/bench.py). pytest runs on two workers (pytest-xdist), and the files whose tests share the session's syntheses run in one of them (tests/conftest.py).

The times below are from .ci/run on a clean clone of main 4bbf293 with an empty HOME, pinned to two cores with `taskset -c 0,1`, on 2026-12-25. It passed in 1,832 s (31 min), against the 60 minutes that the architecture allows.

| stage | time on two cores |
|-------|-------------------|
| set-up and build (`make all probes block`: synthesis, extraction, characterisation at three corners, noise benches, datasheets, probes, the bus block's testbench and flow) | about 14 min 19 s, of which the block flow 54 s |
| pytest (531 passed, 11 listed misses) | 9 min 10 s |
| `signoff run signoff/nq.toml` and the probes' drc, lvs and lef | about 7 min 3 s, of which the faults 354 s |
