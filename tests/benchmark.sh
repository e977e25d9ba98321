#!/usr/bin/env bash
# Speed benchmark of the issue's targets (each under 60 s on 2 cores): prints
# wall times; it is a figure, not a pass mark. Runs in its own run folder.
set -u
cd "$(dirname "$0")/.."
export FOLIS_RUN="$PWD/run/benchmark"
rm -rf "$FOLIS_RUN"; mkdir -p "$FOLIS_RUN"
ref="$FOLIS_RUN/submission"; mkdir -p "$ref"
cp cells/inv_1/folis__inv_1.mag cells/inv_1/folis__inv_1.cdl "$ref/"
t() { local s=$(date +%s.%N); "$@" >"$FOLIS_RUN/$1-$2.out" 2>&1; local rc=$?
      printf '%-40s %6.1f s  (exit %d)\n' "$*" "$(awk -v a="$(date +%s.%N)" -v b="$s" "BEGIN{print a-b}")" $rc; }
echo "benchmark on $(nproc) cores, $(date -u +%Y-%m-%dT%H:%MZ)"
t tclsh folis.tcl build inv_1
t tclsh folis.tcl grade lab1 "$ref"
t tclsh folis.tcl block
