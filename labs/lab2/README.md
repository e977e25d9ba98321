# Lab 2 — the three-input stacks, nand3_1 and nor3_1

Draw `folis__nand3_1` and `folis__nor3_1` in Magic in the Folis template
(Folis library specification, §2), size their stacks by logical effort
(§3: a device in a stack of three is three times the reference inverter's
width; parallel devices keep the reference width), write their CDLs, and
hand in one folder holding the four files:

- `folis__nand3_1.mag`, `folis__nor3_1.mag` — the layouts (sky130A tech,
  `magscale 1 2`), flat: no subcells; properties FIXED_BBOX, LEFclass,
  LEFsite, LEFsymmetry.
- `folis__nand3_1.cdl`, `folis__nor3_1.cdl` — the netlists: X-devices with
  the kit's full device names (`sky130_fd_pr__nfet_01v8_lvt`,
  `sky130_fd_pr__pfet_01v8`, ...), ports in ASCII order
  `A B C VGND VNB VPB VPWR Y`.

Grade it with `tclsh folis.tcl grade lab2 DIR`. The grader copies the files
into a work folder of its own (DIR is only read) and runs every check on
each cell.

## Checks and scores

Each check's §7 weight is split evenly between the two cells: a cell
scores its half of a check when that check passes on it, nothing when it
fails or could not run.

| check | weight | per cell | passes on a cell when |
| --- | --- | --- | --- |
| DRC | 25 | 12.5 | Magic `drc(full)`: zero errors in every abutment row of §5.1, flipped rows too, and in each row one VPWR net and one VGND net |
| LVS | 25 | 12.5 | Netgen with the kit's setup: unique match, W and L within 1 %, `.subckt` ports in §2 order on both netlists |
| swing | 20 | 10 | extracted netlist with parasitic capacitance, FO4 load, DC: VOL <= 10 % and VOH >= 90 % of VDD for all eight input vectors at tt, ss, sf and fs |
| delay | 20 | 10 | every arc (A->Y, B->Y, C->Y), each edge (rise, fall), at tt and ss: FO4 delay at most 1.10 x the reference cell's same arc and edge (`reference.tcl`) |
| LEF | 10 | 5 | §5.4: SIZE, SITE unithd, CLASS CORE, SYMMETRY X Y R90, ORIGIN 0 0, pins, layers, shapes inside the cell |

The delay rule, per arc, edge and corner: each arc is measured in its own
FO4 bench (§6: the input driven through the library's inv_1, the side
inputs tied at the values that let it through, the output driving four
inv_1 inputs), 50 % to 50 %; its rise and its fall delay at tt_025C_0v45 and
ss_025C_0v45 are each compared with the reference's. Twelve delays per cell
(three arcs, two edges, two corners); any one past 1.10 x fails the cell's
delay check. The delay line names the slowest of the twelve (the greatest
ratio to the reference's, e.g. `slowest: B->Y fall at ss_025C_0v45, 1.23 x`)
whether it passes or fails, and a failing line lists every arc, edge and
corner past 1.10 x.

The grader prints one line per check and cell, with the cell's share:

    DRC    nand3_1  12.5/12.5 pass       ...
    DRC    nor3_1   12.5/12.5 pass       ...
    ...
    delay  nor3_1     10/10   pass       slowest: C->Y rise at tt_025C_0v45, 1.000 x; 12 delays ...
    LEF    nor3_1      5/5    pass       ...
    total  100/100

then each check that could not run, per cell, with its reason, and where
its work folder, its report (`WORK/report.txt`, every reason in full) and
the gradebook are. A line keeps a short reason; a longer one is cut and
names the report. Progress lines go to stderr.

Exit status: 0 when every check ran, 2 when any could not run, 1 for a
usage error. A check that could not run scores zero for that cell.

## Everything else

As in Lab 1 (`labs/lab1/README.md`): several folders in one command
(`-j N`), the work folders, what the grader refuses, and `-logs LOGDIR`
(one log per cell and corner, `LOGDIR/folis__nand3_1.CORNER.log` and
`LOGDIR/folis__nor3_1.CORNER.log`, or an earlier grade's work folder). The
gradebook (`RUN/grade/lab2/gradebook-TIME-PID.csv` and `.json`) holds, per
folder, each check's score and status and, per check, each cell's
(`DRC_nand3_1_score`, `DRC_nand3_1_status`, ...; in the JSON, `cells` under
each check).

The lab's cells, checks and weights are data: `lab.tcl` beside this file,
read by the one grader (`lib/folis/lab.tcl` describes its keys).
`reference.tcl` holds the reference cells' FO4 delays per arc and edge,
written by the reference builds and copied by `make views`.
