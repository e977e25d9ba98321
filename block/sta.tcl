# sta.tcl -- OpenSTA script (sta -no_init -exit): timing of a Folis block at
# one library corner (Folis library specification, §10), with the SPEF
# extracted at that corner's RC.
# Environment: FOLIS_LIB (the corner's Folis Liberty), FOLIS_NETLIST (no
#   power pins, no fill or tap), FOLIS_TOP, FOLIS_SPEF, FOLIS_SDC (the
#   block's SDC, then the sign-off derates and limits: a Tcl list of files),
#   FOLIS_CORNER (name, for the report).
# Prints OpenSTA's parasitic annotation report between the lines
#   folis: annotation begin / folis: annotation end
# then OpenSTA's check_setup report (unconstrained endpoints, ports missing
# an input or output delay, combinational loops) between
#   folis: check_setup begin / folis: check_setup end CLEAN
# (CLEAN: check_setup's own answer, 1 when it found nothing),
# then the timing reports, then lines the caller reads:
#   folis: endpoints N unconstrained M
#   folis: worst_slack max VALUE
#   folis: violators max_slew N max_capacitance N max_fanout N
#   folis: limit K slack S limit L   (K max_slew, max_capacitance, max_fanout:
#                                     the worst slack of that check, ns/pF)
# and last the sentinel FOLIS-END sta.
read_liberty $env(FOLIS_LIB)
read_verilog $env(FOLIS_NETLIST)
link_design $env(FOLIS_TOP)
foreach f $env(FOLIS_SDC) { read_sdc -echo $f }
read_spef $env(FOLIS_SPEF)
# read_spef only warns on a net it cannot find, and OpenSTA times such a net
# without parasitics: the caller reads this report (every driver annotated;
# the timing netlist has no power port).
puts "folis: annotation begin"
report_parasitic_annotation -report_unannotated
puts "folis: annotation end"
puts "folis: check_setup begin"
set clean [check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -loops]
puts "folis: check_setup end $clean"
puts "folis: corner $env(FOLIS_CORNER)"
report_checks -path_delay max -group_path_count 100 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
set nend 0
set nunc 0
foreach p [get_ports -quiet *] {
    if {[get_property $p direction] ne "output"} continue
    incr nend
    set paths [find_timing_paths -to $p -path_delay max]
    if {[llength $paths] == 0} { incr nunc; puts "folis: unconstrained [get_full_name $p]"; continue }
    puts "folis: slack [get_full_name $p] [get_property [lindex $paths 0] slack]"
}
puts "folis: endpoints $nend unconstrained $nunc"
puts "folis: worst_slack max [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "folis: violators max_slew [sta::max_slew_violation_count] max_capacitance [sta::max_capacitance_violation_count] max_fanout [sta::max_fanout_violation_count]"
# The violator counts above take a slack within OpenSTA's fuzzy zero (a
# limit exceeded by 0.000001 pF was not counted, seen with OpenSTA 3.1.0):
# the worst slack of each limit check, unrounded, is printed as well.
foreach k {max_slew max_capacitance max_fanout} {
    puts "folis: limit $k slack [sta::${k}_check_slack] limit [sta::${k}_check_limit]"
}
puts "FOLIS-END sta"
