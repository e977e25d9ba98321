# Folis

Folis is a library of subthreshold-sized SKY130 standard cells (0.45 V) and a
set of graded layout labs for a VLSI course. Each lab has a reference cell,
drawn in Magic by the project, and a Tcl grader that checks a student's copy.
The numbers everything is judged by are in the Folis library specification
(`../shared/spec/`, copied unchanged into `spec/values.tcl` by `make spec`).

## Two commands on a fresh machine

```
make          # the main job: build inv_1, fill_1, nand3_1 and nor3_1 (every view), then the tiny block
make test     # the tests; ends with "N passed, N failed"
```

Both first run `.ci/setup.sh`, which installs what is missing from Debian's
packages (Tcl, tcllib, patch, make, and the EDA tools if absent) and stops,
naming it, when a tool that Debian does not carry (OpenROAD, OpenSTA, the
sky130A kit under `$PDK_ROOT`) is missing. CI runs `bash .ci/run`: setup,
`make test`, the unmet list, and the closing `N passed, N failed` line.

## The command

```
tclsh folis.tcl build inv_1                 every view of a cell; published into the run folder when every gate passed
tclsh folis.tcl sim inv_1 -corner ss -vdd 0.45
                                            the cell's ngspice session; prints its measures
tclsh folis.tcl grade lab1 DIR [DIR ...] [-j N] [-logs LOGDIR]
                                            grade submissions, N at once; gradebook (CSV, JSON)
                                            in the run folder's grade/LAB/ (labs/lab1, labs/lab2)
tclsh folis.tcl kit [-corner C] [CELL ...]  each built cell beside its sky130_fd_sc_hd twin, both
                                            extracted, same FO4 bench: reports/kit_comparison.md
tclsh folis.tcl block                       the tiny block through every check
tclsh folis.tcl unmet                       the unmet list
tclsh folis.tcl views                       copy the published small views into views/, reports/, labs/
tclsh folis.tcl help                        the usage (also -h, --help); `make help` lists the targets
```

With no argument or an unknown command it prints its usage and exits 1; a
known command given wrong arguments says what is wrong and exits 1; an
unknown cell, lab or corner is named with what exists. None of these writes a
file. Long steps print a line on stderr when they start and when they end,
with their time, and each command says where its reports land.

Generated files go to the run folder: `run/`, or `$FOLIS_RUN`. `$FOLIS_RUN`
is resolved to its real path (links followed) and must lie outside the
repository, or be `run/` or `run-NAME/` at its top (or a folder below them):
exactly the folders `.gitignore` hides. Anything else is refused and nothing
is written. The kit is `$PDK_ROOT/$PDK`, by default `/opt/pdk/sky130A` in both
`folis.tcl` and the Makefile.

### Publishing and interrupts

`build CELL` writes into `cells/CELL/` of the run folder and stages its views
there; only when every gate passed does it publish them (each file written
beside its place, then renamed into it) into `views/`, `reports/` and `labs/`
of the run folder, recording each in `views/manifest.tcl` with its SHA-256 and
the build that made it. `views` and `block` read the published set only after
checking it against the manifest, and refuse a set whose files were changed,
half-published or made from other builds' measures. Each build also writes
`cells/CELL/build.results` (its id and one line per gate), which the unmet
list reads.

Tools run under `timeout`, which puts them in a process group of their own.
`build`, `sim`, `grade` and `block` trap SIGINT and SIGTERM (Tclx, Debian's
`tclx8.4`, installed by `.ci/setup.sh`) and end every tool process they
started before exiting (130 or 143); an interrupted build publishes nothing.

## Layout of the tree

| folder | what it holds |
| --- | --- |
| `cells/<cell>/` | a cell's sources: `folis__<cell>.mag` (layout), `.cdl` (hand-written netlist), `cell.tcl` (function and pins as data), `README.md` (function, pins, kit twin, sizing) |
| `magic/` | one Magic batch script per view: `drc.tcl` (with `rails.tcl`, sourced by it: each row's VPWR/VGND nets from its li1-and-metal extraction), `extract.tcl`, `lef.tcl`, `gds.tcl`; each prints `FOLIS-END <step>` as its last act |
| `netgen/` | the Netgen LVS script |
| `spice/` | the characterisation deck's templates (one ngspice session per cell and corner): `deck.sp.tcl` (the benches, the DC and FO4 runs), `nldm.sp.tcl` (the NLDM runs of one arc), `edges.sp.tcl` (one transient per measured edge, from the DC state); `inw.sp.tcl` (Lab 1's threshold sweep) |
| `lib/folis/` | the Tcl package behind `folis.tcl`, a module per thing it makes (`pkgIndex.tcl` lists them in load order): `common` (paths, the specification, the run folder), `tools` (running the tools, interrupts, progress lines), `ngspice` (the one session runner and log reader), `drc`, `extract`, `lvs`, `lef` (with `lef_mag`, the .mag's labels), `boolfn` (the one boolean-function module: functions, vectors, arcs, `when`), `spice` (with `measures`, `swing`, `report`), `kit` (with `kit_report`), `liberty` (with `liberty_measures`, `liberty_slew`, `liberty_read`, `liberty_contents`, `liberty_check`), `verilog`, `grade` (with `grade_sessions`, `screen`, `lab`, `judge`, `gradebook`, `batch`), `block` (with `block_verdicts`, `block_sta`), `unmet` (with `unmet_rows`, `unmet_results`), `publish`, and `build` which runs them in order |
| `views/` | committed small views: `lef/`, `lib/` (Liberty), `verilog/` |
| `labs/` | a folder per lab: its data (`lab.tcl`: cells, checks), its handout (`README.md`), the reference figures its grader uses (`reference.tcl`), and its sweeps (Lab 1: P/N and inverse-narrow-width; Lab 2: logical-effort against minimum stacks) |
| `block/` | the tiny block: RTL, SDC, and the OpenROAD, Magic and Netgen scripts |
| `reports/` | short committed reports, each naming the command and corner that made it |
| `tests/` | `run.tcl` (the runner), `lib.tcl` (the harness), `test_*.tcl`, `patches/` (planted faults applied to copies), `cases/` (test inputs the project writes itself, among them schematics of nand3_1, nor3_1 and two test-only cells in `cases/cells/`), `bench/` (the separate ngspice bench), `fixtures/` (files taken from elsewhere; none today) |
| `spec/values.tcl` | the specification's values, copied unchanged |

## How a gate decides

Magic and Netgen exit 0 on every failure, so no exit status is read as a
verdict. Each step writes its own report and a closing sentinel line; the
Tcl module reads the report. A missing tool, file, report section or
sentinel, an unparsed line, a crash or a time-out is "could not run", never
a pass and never a zero count.

## Characterisation

`tclsh folis.tcl build CELL` runs one ngspice session per corner of §4 (two
at a time, one thread each) on the netlist that Magic extracts from the
cell's `.mag` with every parasitic capacitance (`NAME.spice`). DC swing and
leakage of every input vector at tt, ss, sf and fs; at tt and ss also, for
every arc, the FO4 figures, the 5 x 5 NLDM tables (input slews from half
the fastest FO1 transition to 1.05 x the greater of its FO16 transitions and
the block's input transition; loads FO1 to FO16 of inv_1's input
capacitance), internal energy and pin capacitance.

- Arcs (§6): one per input to each output, from the cell's function
  (`lib/folis/boolfn.tcl`). An input that one side-input vector lets through
  (nand3_1, nor3_1) is written without `when`, as the kit writes NAND3; one
  that several vectors let through is measured with each and the worst (by
  FO4 delay) is kept with its `when`; an input whose sense depends on
  another (XOR) gives one arc per state, each with its `when` and sense.
  All arcs of a cell and corner run in one session.
- Every measured edge (FO4 and NLDM) is a transient of its own that starts
  from the DC state: a second edge one half period after the first found
  the inner nodes of nor3_1's pfet stack unsettled at ss (its rise transition
  9 % above the settled state's; the separate bench found it).
- Before its FO4 runs each arc has a scale run (2 ms half periods) and a
  coarse run whose window is 10 x the delays it finds, at least 20 us: the
  kit's cells, 30 to 90 times slower at 0.45 V, fit the same bench.

The R+C netlist (`NAME.rc.spice`) is written as well, but not simulated:
Magic 8.3.629's `extresist` adds every coupling capacitor a second time to the
substrate while keeping it (the Magic issue "`extresist` converts coupling
capacitance to substrate capacitance and can double-count preserved coupling
caps"), and gives an uncontacted stack node (nand3_1's, labelled) its
diffusion's area capacitance twice, which the C netlist holds in the devices'
ad/pd. The build's extract step checks that these are the only differences
between the two netlists. On inv_1 the first adds 0.17 fF to A (about 11.5 %
of its input capacitance) and 0.23 fF to Y; its largest resistor, 1.5 kOhm,
is negligible against the devices' subthreshold on-resistance.

The FO4 figures of each cell (every arc, the worst arc and the mean, tt and
ss) are in `reports/CELL_fo4.md`, written by `tclsh folis.tcl build CELL`
and copied by `tclsh folis.tcl views`; a separate ngspice bench
(`tests/bench/`, no code shared with the characteriser) checks each figure
and each Liberty entry type of every arc and pin (`tests/test_bench.tcl`,
`tests/test_bench_arcs.tcl`).

## The labs

- Lab 1, inv_1 (`labs/lab1`): the P/N sweep (`make lab1-sweep`,
  `reports/lab1_pn_sweep.md`) and the inverse-narrow-width sweep (`make
  inw-sweep`, `reports/inw_sweep.md`, `reports/inw_cost.md`).
- Lab 2, nand3_1 and nor3_1 (`labs/lab2`, the handout in its README): the
  grader splits each check's weight evenly between the two cells and judges
  delay per arc, edge and corner. Its report of logical-effort stacks
  against minimum stacks at P/N 2/1 and 5/1 (`make lab2-sweep`,
  `reports/lab2_le_sweep.md` and `.csv`) found, among the schematic
  variants, the least PDP at LE 2/1 for nand3_1 (44.39 aJ at tt, 163.2 aJ at
  ss) and at min 2/1 for nor3_1 (47.36 aJ at tt, 181.5 aJ at ss): nor3_1's
  logical-effort pfet stack (2.52 um devices) has a worst delay 3 % shorter
  than the minimum stack's at tt for 27 % more energy per transition, and a
  42 % longer one at ss. The drawn nor3_1's devices (nine 0.84 um fingers,
  its extraction with the wiring capacitance taken out) have a worst delay
  34 % shorter than its one-finger schematic's at tt and 2.7 x its leakage:
  a finger's width sets its model bin.

The cells: `cells/nand3_1` (7 sites, 8.76 um², two separate series stacks of
0.63 um fingers) and `cells/nor3_1` (9 sites, 11.26 um², three separate pfet
stacks of 0.84 um fingers); each README says why that many sites.

## Beside the kit

`tclsh folis.tcl kit` (`make kit-report`) extracts each cell's
`sky130_fd_sc_hd` twin from the kit's own layout, in place, with the same
script and options, and measures both with the same FO4 bench, each library's
own inv_1 as driver and load: `reports/kit_comparison.md`, tt and ss. From
that report: the kit's worst delay over Folis's is 28.1 (inv_1), 19.2
(nand3_1) and 75.7 (nor3_1) at tt, 35.7, 31.8 and 89.6 at ss. Where Folis
loses: leakage (inv_1 297 times the kit's at tt: the kit's pull-up is a
high-threshold pfet, Folis's a regular one against a low-threshold nfet),
area (nand3_1 1.75 x and nor3_1 2.25 x their twins': the logical-effort
stacks need fingers), nand3_1's worst arc under the guide's 20 x at tt, and
the fall edge of every cell's worst arc under 20 x. Each is a row of the
unmet list.

## Speed

`make benchmark` prints the wall time of `build inv_1` and `build nand3_1`
(every view, both library corners), `grade lab1` of the reference, `grade
lab2` of the reference pair and the tiny block, each pinned to two cores,
then one grade and 8 folders graded with `-j 4` on all cores. It is a
benchmark, not a test. One run (`make benchmark`, 2026-12-17 16:32 UTC,
8-core machine, load 2.7 at its start): build inv_1 25.3 s, build nand3_1
68.1 s (target 90 s), grade lab1 of the reference 20.1 s, grade lab2 of the
reference pair 47.6 s (target 60 s), block 7.8 s; one grade 16.4 s, 8 folders
with `-j 4` 34.5 s (2.10 x one grade; target 2.5 x). The run before it, at
16:28 UTC, gave 58.7 s, 43.3 s and 2.10 x; the one before that (16:15 UTC,
before the FO4 bench's scale and coarse runs were made cheaper) 66.7 s,
62.7 s and 1.88 x, and one of its eight grades could not run DRC: Magic
printed a file-lock error on the kit's inv_1 after its closing line, which
the Magic scripts now prevent (`locking disable`).

The grader runs its sessions at tt and ss in FO4-only form (`-full fo4`: the
full deck cut after its FO4 run, no NLDM tables), which the delay judge
needs; the build runs them in full.

## The unmet list

`tclsh folis.tcl unmet` prints every figure not yet met and every cell, lab,
corner, view, fault and block row of the specification not yet met. A row
clears only when the test cases that prove it (`lib/folis/unmet_rows.tcl`)
all passed in the last test run (`$FOLIS_RUN/tests/results.txt`, or
`run/tests/results.txt`), or, for a cell, when its last build
(`cells/CELL/build.results` of the run folder) passed every gate; a missing
or unreadable results file clears nothing. Test cases kept as known misses
(from the tests' sources and the last run's results) are rows too. CI prints
the list after the tests. No release is cut while the list holds a row.
