# Lab 1 — the reference inverter, inv_1

Draw `folis__inv_1` in Magic in the Folis template (Folis library
specification, §2 and §3), write its CDL, and hand in a folder holding:

- `folis__inv_1.mag` — the layout (sky130A tech, `magscale 1 2`), flat: no
  subcells; properties FIXED_BBOX, LEFclass, LEFsite, LEFsymmetry.
- `folis__inv_1.cdl` — the netlist: X-devices with the kit's full device
  names (`sky130_fd_pr__nfet_01v8_lvt`, `sky130_fd_pr__pfet_01v8`, ...),
  ports in ASCII order `A VGND VNB VPB VPWR Y`.

Grade it with `tclsh folis.tcl grade lab1 DIR`. The grader copies the two
files into its run folder (DIR is only read) and prints one line per check
with its score (§7 weights), the total, and each check that could not run
with its reason:

| check | weight | passes when |
| --- | --- | --- |
| DRC | 25 | Magic `drc(full)`: zero errors in every abutment row of §5.1, flipped rows too |
| LVS | 25 | Netgen with the kit's setup: unique match, W and L within 1 %, `.subckt` ports in §2 order on both netlists |
| swing | 20 | extracted netlist with parasitic capacitance, FO4 load, DC: VOL <= 10 % and VOH >= 90 % of VDD at tt, ss, sf and fs |
| delay | 20 | FO4 delay of each arc and edge at tt and ss at most 1.10 x the reference's (`reference.tcl`) |
| LEF | 10 | §5.4: SIZE, SITE unithd, CLASS CORE, SYMMETRY X Y R90, ORIGIN 0 0, pins, layers, shapes inside the cell |

Exit status: 0 when every check ran, 2 when any could not run, 1 for a
usage error. A check that could not run scores zero.

What the grader refuses: it never executes anything from the submission.
Only plain files are read (a link, a folder or a device is refused unread).
A `.mag` holding anything but layout records (layer sections, rectangles,
labels, ports, and the properties FIXED_BBOX, LEFclass, LEFsite,
LEFsymmetry, LEFview and path), or a CDL holding a control line
(`.control`, `.include`, ...), a shell escape, or any of `[ ] $ ` \ ; | &`
outside a comment (`[ ] $ ` \` in a comment), is refused and the checks
that need it could not run. Logs handed in (`*.log`) are screened for
control lines, shell words and `[ ] $ ``.

`-logs LOGDIR` grades swing and delay from the ngspice logs of an earlier
grader run (LOGDIR/folis__inv_1.CORNER.log, as the grader writes them under
its run folder's `sim/CORNER/`) instead of running ngspice again. Those logs
are screened and parsed, never run, and each must be the log of this
submission's own deck: its title carries a SHA-256 of the extracted netlist
and the deck, so another layout's log is could-not-run. Swing reads the four
corners' logs, delay those of tt and ss; a log that is cut short or missing
makes the checks that read it could-not-run.

`reference.tcl` holds the reference's FO4 delays, written by `make views`
from the reference build.

The P/N sweep of §7: `make lab1-sweep` writes `reports/lab1_pn_sweep.md`.
