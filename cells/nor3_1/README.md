# folis__nor3_1 — three-input NOR (Lab 2)

- Function: `Y = !(A|B|C)`.
- Pins, in the port order of every netlist view (Folis library
  specification, §2): `A B C VGND VNB VPB VPWR Y`. A, B, C (inputs) and Y
  (output) are li1 pins; VPWR and VGND are the met1 rails; VPB is the nwell,
  VNB the pwell.
- Size: 10 unithd sites, 4.60 um x 2.72 um (area 12.512 um²), the template
  of §2 (rails 0.48 um wide, nwell from y = 1.305 to 2.910 um and 0.19 um
  past each side). Kit twin `sky130_fd_sc_hd__nor3_1`: 4 sites, 1.84 um x
  2.72 um (5.00 um²). Ratio 2.50.
- Devices (§3, from inv_1's Wn = 0.42 um, Wp = 0.84 um, P/N = 2/1,
  L = 0.15 um):
  - three `sky130_fd_pr__pfet_01v8` in series VPWR - A - n1 - B - n2 - C - Y,
    each W = 3 x 0.84 = 2.52 um, drawn as three 0.84 um fingers;
  - three `sky130_fd_pr__nfet_01v8_lvt` in parallel from Y to VGND, each
    W = 0.42 um, one finger each.
- Kit twin: `sky130_fd_sc_hd__nor3_1` (nfet_01v8 0.65 um, pfet_01v8_hvt
  1.00 um in the series stack).
- Sources: `folis__nor3_1.mag` (layout written as hand-placed rectangles),
  `folis__nor3_1.cdl` (hand-written netlist), `cell.tcl` (this description as
  data).

## Layout: fingers and the joined internal nodes

A pfet finger can be at most 1.00 um high here (pdiff from y = 1.485 um,
0.18 um inside the nwell, up to 2.485 um), so each 2.52 um pfet is three
0.84 um fingers (0.84 um is a width the models accept, in the 0.55-1 um bin).

The three fingers of one device sit side by side and share their contacted
source/drain regions; along the pfet row, left to right (x of the gates in
um):

    VPWR | A 0.545 | n1 | A 0.965 | VPWR | A 1.385 | n1 | B 1.805 | n2 | B 2.225 |
    n1 | B 2.645 | n2 | C 3.065 | Y | C 3.485 | n2 | C 3.905 | Y

Every source/drain region is contacted. The three n1 regions are joined by
an li1 strip over the pfet row (y 1.61-1.86 um), the three n2 regions by an
li1 strip above them (y 2.29-2.46 um); the two VPWR regions go up to the
rail; the Y region between C's first two fingers is joined to the end Y
region by an li1 strip over the pfet row (y 1.61-1.78 um), and the end Y
region goes down to the Y strip above the nfets (y 0.70-0.87 um). The
internal nodes carry plain (non-port) labels `n1` and `n2` (without them
Magic's extresist left the two unnamed internal nets out of the R+C
netlist and the build's extraction compare failed).

Why joined, not three separate stacks: with the nodes joined, the fingers of
one device are in parallel between the same two nets, so Netgen's parallel
merge reads each pfet as one device of 2.52 um and the CDL is the three
devices of the schematic; and the three gates of one input are neighbours,
so one poly comb and one poly contact per input reach them (combs at
y 0.995-1.145 um, contacts at y 1.04-1.21 um). The nfet under each comb is
the continuation of its middle gate.

Separate stacks (A B C | C B A | A B C, internal nodes left uncontacted)
need only four contacted regions: 3.94 um of pfet row with the 0.135 um
diffusion margins, which fits 9 sites (4.14 um). That layout was worked on
and not drawn: its nine gates alternate inputs, so each input's three gates
are spread over the row, and in the 0.83 um between the rows (poly
contacts at least 0.235 um from the pdiff and 0.19 um from the ndiff, li1
0.17 um from the Y strip) a poly contact pad (0.27 um wide) fits beside a
gate only where the neighbouring gate ends 0.21 um higher, at the 0.36 um
pitch of the uncontacted row. No arrangement of the three input nets and Y
in poly and li1 without crossings was found. The joined layout needs ten
contacted regions, 4.30 um of row, so 10 sites.

## Pins

A and B are li1 pads of 0.80 um x 0.32 um under their combs (x 0.50-1.30
and 1.80-2.60 um, y 1.04-1.36 um), C a pad of 0.94 um x 0.32 um (x 3.00-3.935
um), Y the li1 strip at y 0.70-0.87 um with the column at x 4.105-4.355 um.
Each input pad has li1 of other nets on at most three sides, at least
0.17 um away, and by its coordinates has room for an mcon (0.17 um) whose
met1 landing stays more than 0.14 um from the rails. No router's pin-access
step was run on this cell.

## Swing (§5.3)

`tclsh folis.tcl build nor3_1` (extracted netlist with parasitics, FO4 load,
DC, 0.45 V, 25 C), worst case of the eight vectors, as % of VDD:

| corner | VOH (A=B=C=0) | worst VOL (vector) |
| --- | --- | --- |
| tt | 99.9996 % | 0.020 % (A=0 B=0 C=1) |
| ss | 100.00 % | 0.020 % (A=0 B=0 C=1) |
| sf | 99.967 % | 0.0001 % (A=0 B=0 C=1) |
| fs | 100.00 % | 4.54 % (A=0 B=0 C=1) |

`tclsh folis.tcl sim nor3_1 -corner fs` printed the same fs levels (VOL
0.22-4.54 % over the seven vectors with Y low). The logical-effort sizing
holds the swing at every corner: no change of the design was needed.

## Not met

- 9 sites (see above): the cell is 10 sites.
- The build's Liberty step stops with "arc B -> Y: its slews/loads differ
  from arc A -> Y; every arc to one output must share one grid" (the
  characteriser of multi-arc cells is being changed on another branch), so
  the Liberty, Verilog and publish steps did not run for this cell.
