# tiny.sdc -- timing constraints of the tiny block (Folis library
# specification, §10, the timing table). Units: ns, pF (the Liberty's).
# A virtual clock, no source port: the block is purely combinational and is
# timed from input ports to output ports against vclk.
# Every port command names the signal ports only (§10: "The SDC's input
# transition and load apply to signal ports only"): the ports whose
# direction is input, or output. The power ports VPWR and VGND are inout
# (pdngen's pins), so [all_inputs] and [all_outputs] would hold them too.
create_clock -name vclk -period 20000
set_input_delay 2000 -clock vclk [get_ports -filter "direction == input" *]
set_output_delay 2000 -clock vclk [get_ports -filter "direction == output" *]
set_input_transition 1000 [get_ports -filter "direction == input" *]
set_load 0.006 [get_ports -filter "direction == output" *]
