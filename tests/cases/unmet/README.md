# Inputs of tests/test_unmet.tcl

Written for the unmet list's tests, not taken from a real build:

- `build_inv_1_pass.results`, `build_fill_1_pass.results`: build results in
  the form `tclsh folis.tcl build` records (`build ID DATE sources SHA256`,
  then one `STATUS GATE: REASON` line per gate), every gate passing; the
  tests put the SHA-256 of the sources in place of `@SOURCES@`; the tests copy
  them into their own run folder and edit copies (a gate failed, a line
  garbled, a gate left out).
- `miss_source.tcl`: a test file with one known miss, copied as
  `tests/test_planted.tcl` into a copy of the tree (never run from here).
