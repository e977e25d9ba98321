#!/usr/bin/env bash
# Speed benchmark of the issue's targets (each under 60 s on 2 cores): prints
# wall times; it is a figure, not a pass mark. Runs in its own run folder.
set -u
cd "$(dirname "$0")/.."
export FOLIS_RUN="$PWD/run/benchmark"
rm -rf "$FOLIS_RUN"; mkdir -p "$FOLIS_RUN"
ref="$FOLIS_RUN/submission"; mkdir -p "$ref"
cp cells/inv_1/folis__inv_1.mag cells/inv_1/folis__inv_1.cdl "$ref/"
# Pinned to two CPUs (the issue's "on 2 cores") where taskset exists.
pin=(); cores="$(nproc) cores"
if command -v taskset >/dev/null 2>&1; then pin=(taskset -c 0,1); cores="2 cores (taskset -c 0,1)"; fi
t() { local s=$(date +%s.%N); "${pin[@]}" "$@" >"$FOLIS_RUN/$3.out" 2>&1; local rc=$?
      printf '%-40s %6.1f s  (exit %d)\n' "$*" "$(awk -v a="$(date +%s.%N)" -v b="$s" "BEGIN{print a-b}")" $rc; }
echo "benchmark on $cores, $(date -u +%Y-%m-%dT%H:%MZ)"
t tclsh folis.tcl build inv_1
t tclsh folis.tcl grade lab1 "$ref"
t tclsh folis.tcl block
