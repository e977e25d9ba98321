#!/usr/bin/env bash
# Speed benchmark (`make benchmark`): prints wall times; it is a figure, not
# a pass mark. Runs in its own run folder. Targets it prints beside the
# figures: build inv_1, grade lab1 of the reference and the block each under
# 60 s on 2 cores; build nand3_1 (every view, both library corners) under
# 90 s on 2 cores; grade lab1 of the reference under 30 s on 2 cores; grade
# lab2 of the reference pair (nand3_1 and nor3_1) under 60 s on 2 cores; grade
# lab1 of 8 folders with -j 4 on 8 cores under 2.5 x one grade on the same
# cores (Folis library specification, §7).
set -u
cd "$(dirname "$0")/.."
export FOLIS_RUN="$PWD/run/benchmark"
rm -rf "$FOLIS_RUN"; mkdir -p "$FOLIS_RUN"
ref="$FOLIS_RUN/submission"; mkdir -p "$ref"
cp cells/inv_1/folis__inv_1.mag cells/inv_1/folis__inv_1.cdl "$ref/"
# The Lab 2 reference pair in one folder (when both cells are in the tree).
pair="$FOLIS_RUN/pair"; mkdir -p "$pair"
for c in nand3_1 nor3_1; do cp "cells/$c/folis__$c.mag" "cells/$c/folis__$c.cdl" "$pair/" 2>/dev/null; done
# Eight submission folders, copies of the reference.
subs=()
for i in 1 2 3 4 5 6 7 8; do
    d="$FOLIS_RUN/subs/s$i"; mkdir -p "$d"
    cp cells/inv_1/folis__inv_1.mag cells/inv_1/folis__inv_1.cdl "$d/"
    subs+=("$d")
done
# Pinned to two CPUs (the issue's "on 2 cores") where taskset exists.
pin2=(); cores="$(nproc) cores"
if command -v taskset >/dev/null 2>&1; then pin2=(taskset -c 0,1); cores="2 cores (taskset -c 0,1)"; fi
last=0
# t LABEL PIN... -- COMMAND...: runs COMMAND (output to LABEL.out), prints
# its wall time and exit status, leaves the time in $last.
t() {
    local label=$1; shift
    local pre=()
    while [ "$1" != "--" ]; do pre+=("$1"); shift; done; shift
    local s=$(date +%s.%N)
    "${pre[@]}" "$@" >"$FOLIS_RUN/${label//[^A-Za-z0-9]/_}.out" 2>&1; local rc=$?
    last=$(awk -v a="$(date +%s.%N)" -v b="$s" 'BEGIN{printf "%.1f", a-b}')
    printf '%-52s %7.1f s  (exit %d)\n' "$label" "$last" $rc
}
echo "benchmark, $(date -u +%Y-%m-%dT%H:%MZ); machine load: $(cut -d' ' -f1-3 /proc/loadavg)"
echo "on $cores:"
t "build inv_1 (target < 60 s)" "${pin2[@]}" -- tclsh folis.tcl build inv_1
t "build nand3_1 (target < 90 s)" "${pin2[@]}" -- tclsh folis.tcl build nand3_1
t "grade lab1 reference (target < 30 s)" "${pin2[@]}" -- tclsh folis.tcl grade lab1 "$ref"
t "grade lab2 reference pair (target < 60 s)" "${pin2[@]}" -- tclsh folis.tcl grade lab2 "$pair"
t "block (target < 60 s)" "${pin2[@]}" -- tclsh folis.tcl block
echo "on $(nproc) cores:"
t "grade lab1 reference, one grade" -- tclsh folis.tcl grade lab1 "$ref"
one=$last
t "grade lab1 of 8 folders, -j 4" -- tclsh folis.tcl grade lab1 "${subs[@]}" -j 4
awk -v m="$last" -v o="$one" 'BEGIN{printf "8 folders -j 4 / one grade: %.2f (target < 2.5)\n", m/o}'
