# folis__nand3_1 — reference NAND3 (Lab 2)

- Function: `Y = !(A&B&C)`.
- Pins, in the port order of every netlist view (Folis library
  specification, §2): `A B C VGND VNB VPB VPWR Y`. A, B, C (inputs) and Y
  (output) are li1 pins; VPWR and VGND are the met1 rails; VPB is the nwell,
  VNB the pwell.
- Size: 7 unithd sites, 3.22 um x 2.72 um (area 8.7584 um²), the kit
  template of §2 (rails 0.48 um wide, nwell from y = 1.305 to 2.910 um and
  0.19 um past each side).
- Kit twin: `sky130_fd_sc_hd__nand3_1`, 4 sites, 1.84 um x 2.72 um
  (5.0048 um²; nfet_01v8 0.65 um, pfet_01v8_hvt 1.00 um, one finger each).
  Area ratio 8.7584 / 5.0048 = 1.75.
- Sources: `folis__nand3_1.mag` (layout written as hand-placed rectangles),
  `folis__nand3_1.cdl` (hand-written netlist), `cell.tcl` (this description as
  data).

## Devices and fingers

Sizing by §3 from inv_1's widths (nfet_01v8_lvt 0.42 um, pfet_01v8 0.84 um,
L = 0.15 um):

| device | input | W (total) | drawn as |
| --- | --- | --- | --- |
| sky130_fd_pr__nfet_01v8_lvt, in series | A, B, C | 3 x 0.42 = 1.26 um each | two fingers of 0.63 um |
| sky130_fd_pr__pfet_01v8, in parallel | A, B, C | 0.84 um each | one finger |

A 1.26 um nfet does not fit one finger: ndiff may run from y = 0.235 to
0.965 um (0.34 um below the nwell edge), 0.73 um at most. Each series device
is therefore two fingers of 0.63 um (legal for nfet_01v8_lvt: 0.42 um and up,
bin edges at 1, 3, 5, 7 um), drawn from y = 0.235 to 0.865 um. Each pfet
(pdiff y = 1.645 to 2.485 um) is one finger of 0.84 um.

The six nfet fingers form one diffusion strip, from left to right:
`VGND | C | B | A | Y | A | B | C | VGND` — two stacks Y-A-B-C-VGND
mirrored about one shared Y contact. Their internal nodes carry no contact
and are not joined: the cell holds **two separate stacks**, and the CDL writes
them as drawn (six nfets of 0.63 um, internal nodes `sa1 sa2` and `sb1 sb2`).
The kit's Netgen setup merges parallel devices but not series ones, so the
two stacks are compared as two stacks; LVS gives a unique match.

Why separate stacks: joining the internal nodes (so that Netgen's parallel
merge would make each device one of 1.26 um) needs a contact on each of the
four internal diffusions and li1 to join them in pairs, which costs width.
Without those contacts the strip is as narrow as the rules make it, and in
the resistor model of §3 two parallel stacks of 0.63 um are the same
conductance as one stack of 1.26 um.

Why 7 sites: computed from the rule values in the sky130A tech file (not
drawn narrower): six gates of 0.15 um, four uncontacted gaps at the poly
spacing 0.21 um, the shared contact 0.28 um (licon 0.17 um and 0.055 um to
each lvt gate) and two end contacts of 0.265 um (0.04 + 0.17 + 0.055 um) give
2.55 um, plus 0.135 um from each end to the cell edge (diffusion spacing
0.27 um to a neighbour) = 2.82 um, more than 6 sites (2.76 um). The drawn
strip uses the 0.40 um left over to give the poly contacts their spacing.

## Arrangement

- Y: the centre nfet contact runs left on li1 over the nfet strip
  (y = 0.635 to 0.805 um), up the left edge (x = 0.095 to 0.265 um) and along
  the foot of the pfet strip (y = 1.785 to 1.955 um) to the two pfet drains.
  No li1 crosses the middle of the cell, so everything right of that column
  is one open area.
- Pfet strip on the left (x = 0.135 to 1.755 um): `Y | C | VPWR | B | Y | A |
  VPWR`, its gates the straight poly lines of the left fingers C, B, A.
- A: the two A fingers flank the Y contact and are joined by a poly bar just
  above the nfet strip; the right finger's poly steps right to a poly contact
  beside the pfets. Pin: li1 x = 1.91 to 2.80 um, y = 1.785 to 1.955 um.
- B: poly contacts on both B fingers, joined by an li1 strip, which is the
  pin: x = 0.835 to 2.80 um, y = 1.105 to 1.275 um.
- C: poly contacts on both C fingers, joined by an li1 strip, which is the
  pin: x = 0.435 to 2.97 um, y = 1.445 to 1.615 um (and the drop to the left
  contact).
- The three input pins are centred on the kit's met1 tracks (y = 1.19, 1.53,
  1.87 um in the cell) and each reaches the open right part of the cell; Y's
  column reaches the left edge. No met1 besides the rails.

A check of router access, written for this cell and run from the run folder
only (not part of the build): OpenROAD 26Q2 with the kit's tech LEF and
tracks, four instances placed N, FN, FS and S in two rows with their pins
wired to each other and to I/O pins, `pin_access`, `global_route`,
`detailed_route`: every one of the 16 signal pins had access points
(64 valid via access points, none without) and detailed routing ended with
0 violations. The first try of that check, with overlapping instances by a
placement mistake, is not counted.

## Why three single 0.84 um pfets (not six 0.42 um fingers)

Six pfet fingers of 0.42 um would let every nfet finger's poly run straight
into a pfet finger. A DC check was run first (ngspice 45, the kit's
`libs.tech/combined/sky130.lib.spice` section `fs`, 0.45 V, 25 C, `gmin`
1e-18, no load, the nfets as in the CDL, A = B = C = 1): VOL was 7.3 % of
VDD with each pfet as two 0.42 um devices (m = 2) and 2.7 % with one 0.84 um
device each. The off pfets leak more as narrow fingers at `fs`, so the single
0.84 um fingers were kept for the margin against §5.3's 10 %.

## Swing (§5.3), measured

`tclsh folis.tcl build nand3_1` (ngspice 45 on the extracted netlist with
parasitics and the §6 load, DC, every vector), figures read from
`cells/nand3_1/sim/CORNER/measures.tcl` of the run folder; the `fs` levels
also printed by `tclsh folis.tcl sim nand3_1 -corner fs`:

| corner | VOL (A=B=C=1) | lowest VOH (vector) |
| --- | --- | --- |
| tt_025C_0v45 | 0.019 % | 99.9996 % (A=0, B=1, C=1) |
| ss_025C_0v45 | 0.014 % | 99.9998 % (A=0, B=1, C=1) |
| sf_025C_0v45 | 0.0001 % | 99.980 % (A=0, B=1, C=1) |
| fs_025C_0v45 | 2.51 % | 100.00 % (every vector) |

The sizing of §3 kept the swing at every corner; nothing was resized.

## Stack node labels and the extraction compare

The four uncontacted stack nodes carry plain (non-port) labels on the ndiff
between their gates: `n2l` (left stack, between C and B), `n1l` (between B
and A), `n1r` and `n2r` (the right stack, mirrored). Without them Magic
names them `a_110_47#` and so on in the C netlist and `a_110_47` in the R+C
netlist, where extresist also drops their couplings (B, VGND and Y lose
0.0085, 0.036 and 0.017 fF), and the extraction compare failed; the kit's
own `sky130_fd_sc_hd__nand3_1`, extracted in place by the same
`magic/extract.tcl`, failed the compare the same way on its stack nodes.
With the labels, extresist gives each node its diffusion's area capacitance
twice (on the node and split over its two terminals, marked floating) and
the C netlist none (the devices' ad/pd hold it): the compare reads that as
a floating stack node (lib/folis/extract.tcl, `floating_net`) and checks
each of its terms.

## Gates of the last build

`tclsh folis.tcl build nand3_1` (run on 2026-12-17): DRC pass (every §5.1
row, rails one net each), extract pass, LVS pass (unique match, no property
error, ports in §2 order), LEF pass, GDS pass, sim pass, swing pass, Liberty
tt and ss pass, Verilog pass, FO4 report written. The FO4 figures of each
arc are in the FO4 report of nand3_1 (`reports/nand3_1_fo4.md`).
