# Lab 1 — the reference inverter, inv_1

Draw `folis__inv_1` in Magic in the Folis template (Folis library
specification, §2 and §3), write its CDL, and hand in a folder holding:

- `folis__inv_1.mag` — the layout (sky130A tech, `magscale 1 2`), flat: no
  subcells; properties FIXED_BBOX, LEFclass, LEFsite, LEFsymmetry.
- `folis__inv_1.cdl` — the netlist: X-devices with the kit's full device
  names (`sky130_fd_pr__nfet_01v8_lvt`, `sky130_fd_pr__pfet_01v8`, ...),
  ports in ASCII order `A VGND VNB VPB VPWR Y`.

Grade it with `tclsh folis.tcl grade lab1 DIR`. The grader copies the two
files into a work folder of its own (DIR is only read) and prints one line
per check with its score (§7 weights), the total, each check that could not
run with its reason, and where its work folder, its report and the
gradebook are. A check's line keeps a short reason; a longer one is cut and
the line names the report (`WORK/report.txt`), which holds every check's
whole reason. Progress lines (each check's start and end, with its time) go
to stderr.

The lab's cells, checks and weights are data: `lab.tcl` beside this file,
read by the one grader (`lib/folis/lab.tcl` describes its keys).

| check | weight | passes when |
| --- | --- | --- |
| DRC | 25 | Magic `drc(full)`: zero errors in every abutment row of §5.1, flipped rows too, and in each row one VPWR net and one VGND net (a rail cut short fails) |
| LVS | 25 | Netgen with the kit's setup: unique match, W and L within 1 %, `.subckt` ports in §2 order on both netlists |
| swing | 20 | extracted netlist with parasitic capacitance, FO4 load, DC: VOL <= 10 % and VOH >= 90 % of VDD at tt, ss, sf and fs |
| delay | 20 | FO4 delay of each arc and edge at tt and ss at most 1.10 x the reference's (`reference.tcl`) |
| LEF | 10 | §5.4: SIZE, SITE unithd, CLASS CORE, SYMMETRY X Y R90, ORIGIN 0 0, pins, layers, shapes inside the cell |

Exit status: 0 when every check ran, 2 when any could not run, 1 for a
usage error. A check that could not run scores zero.

Several submissions: `tclsh folis.tcl grade lab1 DIR DIR ... -j N` grades
the folders N at once (default 1; N a positive whole number), each in a
child process of its own. Each grade's lines are printed under
`== K/COUNT DIR ==` when it ends; progress lines are prefixed by
`[K/COUNT NAME]`; a summary line per folder follows. The exit status is the
worst of the grades (2 when any check of any folder could not run).

Work folders and gradebook: each grade works in
`RUN/grade/lab1/NAME-HASH-PID-N` (NAME the folder's last name, HASH from its
full path, PID the grading process, N a counter), so grades never share a
file, also two folders of the same last name graded at the same time. Every
grade command writes a gradebook, `RUN/grade/lab1/gradebook-TIME-PID.csv`
and `.json`: per folder each check's score and status, the total, the exit
status, the reasons of the checks that could not run, the work folder and
the report. (RUN is `$FOLIS_RUN`, or `run/` at the top of the project.)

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
grader run instead of running ngspice again. LOGDIR holds each log either
flat, `LOGDIR/folis__inv_1.CORNER.log`, or as the grader writes them,
`LOGDIR/inv_1/sim/CORNER/folis__inv_1.CORNER.log` (so an earlier grade's work
folder can be given as it is); a corner with a log in both places could not
run. Those logs are screened and parsed, never run, and each must be the log
of this submission's own deck: its title carries a SHA-256 of the extracted
netlist and the deck, so another layout's log is could-not-run. The title
ties a log to a deck, not to a run: a log edited after ngspice wrote it, with
its title kept, is read as it is, so `-logs` takes only logs the grader (or
staff) wrote. Swing reads
the four corners' logs, delay those of tt and ss; a log that is cut short or
missing makes the checks that read it could-not-run. With several folders,
LOGDIR holds one subfolder per submission, named as the submission folder's
last name (`LOGDIR/hand_in` for `.../a/hand_in`); two folders of the same
last name, or a missing subfolder, is a usage error.

Swing is judged from the DC levels of every corner. When a session's DC
levels were read but its transient (FO4) measures failed, delay at that
library corner fails if the output does not switch there (its DC level is
outside the swing limits: "does not switch at tt_025C_0v45: VOL of Y 100 % of
VDD for A=1"), and could not run otherwise.

`reference.tcl` holds the reference's FO4 delays, written by `make views`
from the reference build.

The P/N sweep of §7: `make lab1-sweep` writes `reports/lab1_pn_sweep.md`.

The inverse-narrow-width sweep of §9: `make inw-sweep` writes
`reports/inw_sweep.md`, every point in `reports/inw_sweep.csv`, and the cost
of a wider nfet `reports/inw_cost.md`; the choice of Wn is in
`cells/inv_1/README.md`.
