# Folis

Folis is a library of subthreshold-sized SKY130 standard cells (0.45 V) and a
set of graded layout labs for a VLSI course. Each lab has a reference cell,
drawn in Magic by the project, and a Tcl grader that checks a student's copy.
The numbers everything is judged by are in the Folis library specification
(`../shared/spec/`, copied unchanged into `spec/values.tcl` by `make spec`).

## Two commands on a fresh machine

```
make          # the main job: build inv_1 and fill_1 (every view), then the tiny block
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
                                            in the run folder's grade/lab1/ (see labs/lab1)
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
| `spice/` | `deck.sp.tcl`, the template of the characterisation deck (one ngspice session per cell and corner) |
| `lib/folis/` | the Tcl package behind `folis.tcl`, a module per thing it makes (`pkgIndex.tcl` lists them in load order): `common` (paths, the specification, the run folder), `tools` (running the tools, interrupts, progress lines), `ngspice` (the one session runner and log reader), `drc`, `extract`, `lvs`, `lef` (with `lef_mag`, the .mag's labels), `spice` (with `measures`, `swing`, `report`), `liberty` (with `liberty_measures`, `liberty_slew`, `liberty_func`, `liberty_read`, `liberty_contents`, `liberty_check`), `verilog`, `grade` (with `screen`, `lab`, `judge`, `gradebook`, `batch`), `block` (with `block_verdicts`, `block_sta`), `unmet` (with `unmet_rows`, `unmet_results`), `publish`, and `build` which runs them in order |
| `views/` | committed small views: `lef/`, `lib/` (Liberty), `verilog/` |
| `labs/` | a folder per lab: its handout and the reference figures its grader uses |
| `block/` | the tiny block: RTL, SDC, and the OpenROAD, Magic and Netgen scripts |
| `reports/` | short committed reports, each naming the command and corner that made it |
| `tests/` | `run.tcl` (the runner), `lib.tcl` (the harness), `test_*.tcl`, `patches/` (planted faults applied to copies), `cases/` (test inputs the project writes itself), `bench/` (the separate ngspice bench), `fixtures/` (files taken from elsewhere; none today) |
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
leakage of every input vector at tt, ss, sf and fs; at tt and ss also the
5 x 5 NLDM tables (input slews from half the fastest FO1 transition to 1.05 x
the greater of its FO16 transition and the block's input transition; loads FO1 to FO16 of inv_1's input capacitance),
internal energy, pin capacitance and the FO4 figures.

The R+C netlist (`NAME.rc.spice`) is written as well, but not simulated:
Magic 8.3.629's `extresist` adds every coupling capacitor a second time to the
substrate while keeping it (the Magic issue "`extresist` converts coupling
capacitance to substrate capacitance and can double-count preserved coupling
caps"). The build's extract step checks that this is the only difference
between the two netlists. On inv_1 it adds 0.17 fF to A (about 11.5 % of its
input capacitance) and 0.23 fF to Y; its largest resistor, 1.5 kOhm, is
negligible against the devices' subthreshold on-resistance.

The FO4 figures of inv_1 are in `reports/inv_1_fo4.md`, written by
`tclsh folis.tcl build inv_1` (tt_025C_0v45 and ss_025C_0v45) and copied by
`tclsh folis.tcl views`; a separate ngspice bench (`tests/bench/`, no code
shared with the characteriser) checks each figure and each Liberty entry type
(`tests/test_bench.tcl`).

## Speed

`make benchmark` prints the wall time of `build inv_1` (every view, both
library corners), `grade lab1` of the reference and the tiny block, each
pinned to two cores, then one grade and 8 folders graded with `-j 4` on all
cores. It is a benchmark, not a test. One run (`make benchmark`, 2026-12-17,
8-core machine, load 1.9 at its start): build inv_1 39.4 s, grade of the
reference 18.2 s, block 6.9 s; one grade 19.2 s, 8 folders with `-j 4`
57.6 s (3.00 x one grade: the 2.5 x target is a row of the unmet list).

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
