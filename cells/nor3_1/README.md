# folis__nor3_1 — three-input NOR (Lab 2)

- Function: `Y = !(A|B|C)`.
- Pins, in the port order of every netlist view (Folis library
  specification, §2): `A B C VGND VNB VPB VPWR Y`. A, B, C (inputs) and Y
  (output) are li1 pins; VPWR and VGND are the met1 rails; VPB is the nwell,
  VNB the pwell.
- Size: 9 unithd sites, 4.14 um x 2.72 um (area 11.2608 um²), the template
  of §2 (rails 0.48 um wide, nwell from y = 1.305 to 2.910 um and 0.19 um
  past each side). Kit twin `sky130_fd_sc_hd__nor3_1`: 4 sites, 1.84 um x
  2.72 um (5.0048 um²). Ratio 2.25 (the 10-site layout before it: 2.50).
- Devices (§3, from inv_1's Wn = 0.42 um, Wp = 0.84 um, P/N = 2/1,
  L = 0.15 um):
  - three `sky130_fd_pr__pfet_01v8` in series VPWR - A - B - C - Y, each
    W = 3 x 0.84 = 2.52 um, drawn as three fingers of 0.84 um that form
    three separate series stacks (below);
  - three `sky130_fd_pr__nfet_01v8_lvt` in parallel from Y to VGND, each
    W = 0.42 um, one finger each.
- Kit twin: `sky130_fd_sc_hd__nor3_1` (nfet_01v8 0.65 um, pfet_01v8_hvt
  1.00 um in the series stack).
- Sources: `folis__nor3_1.mag` (layout written as hand-placed rectangles;
  coordinates below in um, from the origin at the lower left),
  `folis__nor3_1.cdl` (hand-written netlist), `cell.tcl` (this description
  as data).

## Pfet row: three separate stacks

A pfet finger can be at most 1.00 um high here (pdiff from y = 1.485 um,
0.18 um inside the nwell, up to 2.485 um, where the poly end cap still keeps
0.21 um to the flipped row above), so each 2.52 um pfet is three fingers of
0.84 um (a width the models accept, in the 0.55-1 um bin). The pdiff is
drawn from y = 1.645 to 2.485 um, at the top of that room, which leaves
0.99 um between the nfets and the pfets for the wiring.

The nine fingers form one pdiff strip (x = 0.235 to 3.905 um), left to
right:

    VPWR | A B C | Y | C B A | VPWR | A B C | Y

three stacks VPWR-A-B-C-Y, the middle one mirrored, sharing the inner Y and
VPWR contacts (gates g1 to g9 from the left, at x = 0.495, 0.855, 1.215 | 1.635, 1.995, 2.355 |
2.775, 3.135, 3.495 um, left edges). The six diffusions between the gates of
a stack carry no contact and are not joined, so the CDL lists the nine
pfets as drawn (three stacks of 0.84 um, internal nodes `s1a s1b`, `s2b
s2a`, `s3a s3b`); the kit's Netgen setup merges parallel devices but not
series ones, and LVS gives a unique match. In the resistor model of §3
three parallel stacks of 0.84 um have the conductance of one stack of
2.52 um. Each stack node carries a plain (non-port) point label on its
pdiff, at the middle of the gap (y = 2.065 um), for Magic's extresist (see
"Stack node labels").

Why 9 sites is the fewest: computed from the rule values in the sky130A
tech file. Every series device needs three fingers (2 x 1.00 um < 2.52 um),
so nine gates of 0.15 um share one row. VPWR and Y must be contacted, and
a stretch of the row between two contacts with none inside is one series
stack, of three gates (VPWR-A-B-C-Y): nine gates need three stretches, so
at least two inner contacts besides the two at the ends. Nine gates,
six uncontacted gaps at the poly spacing (0.21 um), two inner contacts of
0.27 um (licon 0.17 um and 0.05 um to each gate), two end contacts of
0.26 um (0.04 + 0.17 + 0.05 um) make 3.67 um, plus 0.135 um from each end
to the cell edge (diffusion spacing 0.27 um to a neighbour) = 3.94 um: more
than 8 sites (3.68 um), within 9 (4.14 um). The drawn strip keeps 0.235 um
at each end; the 0.20 um left over makes room for Y's li1 at both edges.

## Wiring between the rows

No met1 besides the rails. The LEF step (magic/lef.tcl) runs `lef write
-toplayer`, which writes a pin on the highest layer of its net, so met1 on
a signal net could move that pin off li1 (§5.4); that was not tried. All
signal wiring is in poly and li1, which cross freely:

- A: g1 (x 0.495 um) runs straight down into nfet A; its poly contact sits
  left of it (licon x 0.425-0.595, y 0.90-1.07 um). g6 and g7 are joined by
  a poly U-bar under the VPWR contact between them (y 1.42-1.57 um), with a
  contact hanging from it (x 2.555-2.725, y 1.14-1.31 um). The li1 strip
  y 0.90-1.07 um from x 0.425 to 2.805 um joins the two: pin A.
- C: g3 and g4 are joined by a U-bar under the Y contact between them, with
  a contact under it (x 1.415-1.585, y 1.24-1.41 um); g9 runs straight down
  into nfet C, its contact right of it (x 3.545-3.715 um, same height). The
  li1 strip y 1.48-1.65 um from x 1.335 to 3.715 um joins the two: pin C.
  Its top edge overlaps the pdiff by 0.005 um (C couples 0.0013 fF to each
  of four stack nodes in the extraction).
- B: g2, g5 and g8 run down to a poly bar at y 0.73-0.88 um (x 0.855 to
  3.285 um), which runs into nfet B's gate (x 3.065 um). Its contact hangs
  below the bar (x 2.30-2.47, y 0.56-0.73 um) inside an li1 pad x 1.12-2.59,
  y 0.255-0.73 um: pin B.
- Y: an li1 strip over the foot of the pfet row (y 1.835-2.005 um, x 0.085
  to 4.055 um) takes both Y contacts (two licons each), passing under the
  VPWR contacts (y 2.255-2.425 um); a column at the left edge (x 0.085-0.255)
  runs down to nfet A's drain, one at the right edge (x 3.885-4.055) to the
  drain that nfets B and C share (x 3.27-3.44 um), over the VGND contact at
  the right end. Pin Y is the li1 of the whole net.
- Nfets (ndiff y 0.235-0.655 um): `Y | A | VGND` at the left (x 0.21-0.93)
  and `VGND | B | Y | C | VGND` at the right (x 2.78-3.93); the VGND
  contacts go straight down to the rail.

Poly contacts keep 0.235 um from the pdiff (licon.9 with the psdm margin)
and 0.19 um from the ndiff (licon.14); the C contact under the Y contact
is at that 0.235 um exactly.

## Stack node labels and the extraction compare

The labels of the six stack nodes were first drawn as boxes at the left end
of each gap. extresist then split each node's diffusion capacitance over
its two terminals unevenly (0.84 aF and 8.0 aF), ext2spice wrote the
0.84 aF part as 0, and the build's extraction compare failed on s2a, s2b,
s3a and s3b (the floating-node terms own and parts differed by 10 %; s1a
and s1b passed by the ordinary rule). With point labels at the middle of
each gap each terminal gets half (4.4-4.6 aF) and the compare passes
(lib/folis/extract.tcl, `floating_net`).

## Pins and router access

A check of router access, written for this cell and run from the run
folder only (not part of the build): OpenROAD 26Q2 with the kit's tech LEF
(`sky130_fd_sc_hd__nom.tlef`) and tracks (`tracks.info`), the LEF from the
build, four instances placed N and FN in one row, FS and S in the next,
their 16 signal pins wired to each other and to six I/O pins, then
`pin_access`, `global_route`, `detailed_route`: every signal pin had access
points (72 valid via access points, no pin without one) and detailed
routing ended with 0 violations.

## Swing (§5.3)

`tclsh folis.tcl build nor3_1` (extracted netlist with parasitics, FO4 load,
DC, 0.45 V, 25 C), read from `cells/nor3_1/sim/CORNER/measures.tcl` of the
run folder, as % of VDD:

| corner | VOH (A=B=C=0) | worst VOL (vector) |
| --- | --- | --- |
| tt | 99.9996 % | 0.020 % (A=0 B=0 C=1) |
| ss | 100.00 % | 0.020 % (A=0 B=0 C=1) |
| sf | 99.967 % | 0.0001 % (A=0 B=0 C=1) |
| fs | 100.00 % | 4.54 % (A=0 B=0 C=1) |

At fs, VOL over the seven vectors with Y low is 0.22-4.54 %. The sizing of
§3 holds the swing at every corner; nothing was resized.

FO4 figures of each arc: the build's FO4 report (`nor3_1_fo4.md`). Mean
over the three arcs, this layout against the 10-site one (its sources as of commit
bcb687e, built with the same command in a copy of the tree and a run folder
of its own):

| corner | tpd (ns) | E/transition (fJ) | PDP (aJ) |
| --- | --- | --- | --- |
| tt | 258.8 (10 sites: 252.3, +2.6 %) | 1.123 (1.142) | 59.17 (58.63) |
| ss | 1250 (1234, +1.3 %) | 1.105 (1.127) | 277.0 (278.9) |

(Both columns were made before the characteriser measured each edge in a
transient of its own from the DC state; with it, the FO4 report of the
9-site cell gives a mean tpd of 259.9 ns at tt and 1254 ns at ss.)

## Gates of the last build

`tclsh folis.tcl build nor3_1` (run on 2026-12-17, after inv_1 in the same
run folder): DRC pass (0 errors, one VPWR and one VGND net in each of the 9
rows), extract pass, LVS pass (unique match, no property error, ports in §2
order), LEF pass (SIZE 4.140 x 2.720), GDS pass, sim pass, swing pass,
Liberty tt and ss pass, Verilog pass, FO4 report written.

## Not met

- None of the gates. The cell is 2.25 x its kit twin's area; 8 sites do not
  hold the nine pfet fingers (see "Why 9 sites is the fewest").
