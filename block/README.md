# block/ -- the Folis block flow

`tclsh folis.tcl block` runs `folis::block::main` (lib/folis/block.tcl) on the
tiny block, a small form of the checker8 block of the Folis library
specification, §10: four inputs a[3:0], four outputs y[3:0], each input
through two folis__inv_1 to its output. Outputs go to the run folder
(`$FOLIS_RUN/block/tiny/`), never to the tree.

| file | run by | what it does |
| --- | --- | --- |
| tiny/tiny.v | Yosys | the RTL; each rank of inverters is a module kept apart until mapped |
| tiny/tiny.sdc | OpenROAD, OpenSTA | virtual clock vclk 20000 ns, I/O delays 2000 ns, input transition 1000 ns, load 0.006 pF, each on the signal ports only (`get_ports -filter "direction == input"` / `output`: `all_inputs` and `all_outputs` also hold the inout power ports) |
| signoff.sdc | OpenSTA | derates (cell 1.10/0.90, net 1.05/0.95) and limits (5000 ns, 0.05 pF, fanout 8) on the design; it names no port |
| synth.tcl, inv_map.v | yosys -c | synthesis to the Folis Liberty; the netlist must hold 8 folis__inv_1 and nothing else |
| openroad.tcl | openroad | floorplan (unithd), kit tracks, taps every 14 um, met1 rails + met4 straps, pins, placement, routing, fill, DEF, powered netlists, SPEF per corner RC; after each SPEF a line `folis: spef CORNER FILE`. The pnr step takes each SPEF's rules from OpenROAD's own `[INFO RCX-0435] Reading extraction model file` line before it and checks them against values.tcl's corner and RC pairs |
| timing_netlist.tcl | openroad | the timing netlist TOP.sta.v, read back from the DEF with the power and ground ports removed (pdngen's VPWR and VGND would be an unconstrained endpoint and an unannotated driver each in OpenSTA) |
| merge.tcl | Magic | the block GDS: the cells' GDS, the tech LEF, the DEF |
| drc.tcl | Magic | drc(full) on the merged GDS; every error with rule and box |
| extract.tcl | Magic | the flat LVS netlist of the merged GDS (devices and connections only: no capacitance, coupling or adjustment, 1.8 s instead of 9.0 s) |
| lvs.tcl | Netgen | extracted block against the OpenROAD netlist with power pins over the cells' CDLs |
| sta.tcl | sta | one run per library corner with that corner's SPEF; prints `report_parasitic_annotation -report_unannotated` (the step could not run unless every driver is annotated, power ports included), `check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -loops` (anything listed fails) and the worst slack of each limit check (below 0 fails even when OpenSTA's violator count reads 0) |

Each script ends by printing a `FOLIS-END <step>` line; a step without it
could not run. Each step prints `[block] STEP ...` when it starts and
`[block] STEP done in T s (STATUS)` when it ends, on stderr; after the step
lines the block prints where the DEF, the merged GDS and the DRC, LVS and
STA reports are. Each run first empties `$FOLIS_RUN/block/tiny/` (that folder
only; refused when it would hold the project's sources). A Liberty whose
text says it is a stand-in is refused (could not run). With the inv map,
the Liberty's folis__inv_1 must have Y = !A.

Repair steps (repair_design, repair_timing) need a buffer and wait for
buf_2: openroad.tcl runs them from `repair.tcl` once that file exists (it
does not yet), and the unmet list's block_repair row stays until a test that proves the repair steps passes.
