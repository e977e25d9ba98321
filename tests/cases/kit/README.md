# Made-up measures for the kit comparison's report writer (test inputs the project writes itself)

Two measures dicts in the multi-arc form of the measures contract (fo4 with
`arcs`, `worst` and the means over the arcs), one Folis cell and its kit
twin at tt_025C_0v45. They are NOT measurements: no netlist was simulated.
The numbers were chosen so that every check of tests/test_kit.tcl can tell a
right figure from a wrong one:

- The arcs differ (Folis A->Y 100/300 ns, B->Y 250/120 ns, C->Y 180/200 ns
  rise/fall; kit A->Y 4000/2000, B->Y 5000/2600, C->Y 4500/3000), so the
  worst edge (Folis A->Y fall 300 ns, kit B->Y rise 5000 ns) is neither the
  least edge nor the first or last arc's, and the mean over the arcs
  (191.667 ns, 3516.667 ns) is none of the arcs' own.
- Folis's worst-delay lead is 16.67x (under the aim's 20x), its area
  (given by the test, 6.256 um² against 5.0048 um²) and its leakage (4 pW
  against 0.02375 pW) are greater than the kit's: the report must say where
  Folis loses.

Files: `folis__nand3_1.tt_025C_0v45.tcl`, `sky130_fd_sc_hd__nand3_1.tt_025C_0v45.tcl`
(plain Tcl dict text, one key a line after the comment).
