# extract.tcl -- Magic batch script: the LVS netlist of the merged block GDS
# (Folis library specification, §10: Netgen LVS of the extracted block).
# Environment: FOLIS_TOP (top cell), FOLIS_GDSFILE (the merged GDS),
#   FOLIS_OUTDIR (folder for the .ext files and TOP.lvs.spice).
# The top's labels become its ports, flattened to devices (ext2spice lvs,
# hierarchy off). Last act: the sentinel FOLIS-END blockext.

# The .mag files are only read: Magic's file locks (one per .mag it loads)
# made one of eight grades run at once print "...sky130_fd_sc_hd__inv_1.mag:
# Resource temporarily unavailable" after its sentinel line.
locking disable
set top  $env(FOLIS_TOP)
set gdsf $env(FOLIS_GDSFILE)
set outdir $env(FOLIS_OUTDIR)
drc off
units internal
if {![file readable $gdsf]} {
    puts "folis: no file $gdsf"
    quit -noprompt
}
gds readonly true
gds read $gdsf
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts "folis: $gdsf holds no cell $top"
    quit -noprompt
}
load $top
select top cell
port makeall
extract path $outdir
cd $outdir
extract no resistance
# LVS reads devices and connections only. Without these three the top
# cell's extraction (8 inverters, 4 taps, 287 fill cells) took 9.0 s here,
# with them 1.8 s, and the netlist written was the same apart from its
# comment lines (tried once on the tiny block's merged GDS).
extract no capacitance
extract no coupling
extract no adjust
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o [file join $outdir $top.lvs.spice]
puts "folis: wrote [file join $outdir $top.lvs.spice]"
puts "FOLIS-END blockext"
quit -noprompt
