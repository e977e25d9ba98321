# synth.tcl -- Yosys Tcl script (yosys -c): synthesis of a Folis block to the
# Folis Liberty (Folis library specification, §10).
# Environment: FOLIS_RTL (Verilog file), FOLIS_TOP (module), FOLIS_LIB (the
#   Liberty file of the tt corner), FOLIS_NETLIST (netlist to write),
#   FOLIS_STAT (Yosys's stat report), FOLIS_MAP (abc: ABC maps to the
#   Liberty; inv: inv_map.v maps Yosys's inverters to folis__inv_1, for a
#   design built from that cell alone: ABC refuses a library of fewer than
#   three cell classes).
# Modules marked (* keep_hierarchy *) are mapped alone, then flattened.
# Its last act prints the sentinel line FOLIS-END synth.
yosys -import
set rtl $::env(FOLIS_RTL)
set top $::env(FOLIS_TOP)
set lib $::env(FOLIS_LIB)
read_liberty -lib $lib
read_verilog -sv $rtl
hierarchy -check -top $top
synth -top $top
# Technology mapping: the combinational logic to the Liberty's cells.
switch -- $::env(FOLIS_MAP) {
    abc { abc -liberty $lib }
    inv { techmap -map [file join [file dirname [info script]] inv_map.v] }
    default { error "FOLIS_MAP must be abc or inv, not '$::env(FOLIS_MAP)'" }
}
setattr -mod -unset keep_hierarchy
flatten
hierarchy -check -top $top
opt_clean -purge
check -assert
yosys rename -enumerate -pattern u% t:*
tee -o $::env(FOLIS_STAT) stat
write_verilog -noattr -noexpr -nohex -nodec $::env(FOLIS_NETLIST)
puts "FOLIS-END synth"
