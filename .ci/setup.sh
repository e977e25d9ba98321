#!/usr/bin/env bash
# Installs what Folis uses and is missing on this machine (Tclx ends the
# tools' processes when a long command is interrupted). The EDA tools
# (Magic, Netgen, ngspice, OpenROAD/OpenSTA, Yosys, Icarus Verilog) and the
# sky130A kit come with this kind of machine; Debian's packages bring the
# rest. Prints what it installed; exits non-zero naming what is missing.
set -u
export DEBIAN_FRONTEND=noninteractive
apt_need=()
command -v tclsh >/dev/null 2>&1 || apt_need+=(tcl)
# (tclsh reading a script from its input exits 0 after an error: each check
# exits 1 itself when the package is missing.)
tcl_has() { echo "if {[catch {package require $1}]} {exit 1}" | tclsh >/dev/null 2>&1; }
{ tcl_has json && tcl_has struct::list; } || apt_need+=(tcllib)
tcl_has Tclx || apt_need+=(tclx8.4)
command -v patch >/dev/null 2>&1 || apt_need+=(patch)
command -v make >/dev/null 2>&1 || apt_need+=(make)
command -v timeout >/dev/null 2>&1 || apt_need+=(coreutils)
command -v pgrep >/dev/null 2>&1 && command -v ps >/dev/null 2>&1 || apt_need+=(procps)
command -v magic >/dev/null 2>&1 || apt_need+=(magic)
command -v netgen >/dev/null 2>&1 || apt_need+=(netgen-lvs)
command -v ngspice >/dev/null 2>&1 || apt_need+=(ngspice)
command -v yosys >/dev/null 2>&1 || apt_need+=(yosys)
command -v iverilog >/dev/null 2>&1 || apt_need+=(iverilog)
if [ ${#apt_need[@]} -gt 0 ]; then
    echo "setup: installing ${apt_need[*]}"
    apt-get update -q >/dev/null && apt-get install -y -q "${apt_need[@]}" >/dev/null || {
        echo "setup: apt-get install ${apt_need[*]} failed"; exit 1; }
fi
missing=()
tcl_has Tclx || missing+=("Tcl's Tclx package")
for t in tclsh patch make timeout ps pgrep magic netgen ngspice yosys iverilog openroad sta; do
    command -v "$t" >/dev/null 2>&1 || missing+=("$t")
done
: "${PDK_ROOT:=/opt/pdk}"; : "${PDK:=sky130A}"
[ -d "$PDK_ROOT/$PDK" ] || missing+=("the kit $PDK_ROOT/$PDK")
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: missing: ${missing[*]} (OpenROAD, OpenSTA and the kit are not in Debian's packages)"
    exit 1
fi
echo "setup: every tool found"
