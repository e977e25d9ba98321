# signoff.sdc -- derates and design limits of every Folis block (Folis
# library specification, §10, the timing table). Units: ns, pF. Read after
# the block's own SDC.
set_timing_derate -late  -cell_delay 1.10
set_timing_derate -early -cell_delay 0.90
set_timing_derate -late  -net_delay  1.05
set_timing_derate -early -net_delay  0.95
set_max_transition 5000 [current_design]
set_max_capacitance 0.05 [current_design]
set_max_fanout 8 [current_design]
