# extract.tcl -- Magic batch script: the extracted netlists of one cell.
# Writes two netlists for LVS and for characterisation (Folis library
# specification, §5.2 and §5.5):
#   NAME.lvs.spice devices only, for LVS
#   NAME.spice     devices and parasitic capacitance (C)
#   NAME.rc.spice  devices, parasitic resistance and capacitance (R+C)
# Environment: FOLIS_CELL, FOLIS_MAGDIR, FOLIS_OUTDIR.
# tool-facts: `ext2spice lvs` resets the thresholds, so cthresh and rthresh
# are set on their own lines after it.

source [file join [file dirname [info script]] load_cell.tcl]
select top cell
extract path $outdir
# ext2spice reads the .ext from the current folder.
cd $outdir

# For LVS: devices only (`ext2spice lvs` drops parasitics).
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o [file join $outdir $cell.lvs.spice]
puts "folis: wrote [file join $outdir $cell.lvs.spice]"

# C only.
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice -o [file join $outdir $cell.spice]
puts "folis: wrote [file join $outdir $cell.spice]"

# R+C.
extract do resistance
extract all
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice extresist on
ext2spice -o [file join $outdir $cell.rc.spice]
puts "folis: wrote [file join $outdir $cell.rc.spice]"
puts "FOLIS-END extract"
quit -noprompt
