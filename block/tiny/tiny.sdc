# tiny.sdc -- timing constraints of the tiny block (Folis library
# specification, §10, the timing table). Units: ns, pF (the Liberty's).
# A virtual clock, no source port: the block is purely combinational and is
# timed from input ports to output ports against vclk.
create_clock -name vclk -period 20000
set_input_delay 2000 -clock vclk [all_inputs]
set_output_delay 2000 -clock vclk [all_outputs]
set_input_transition 1000 [all_inputs]
set_load 0.006 [all_outputs]
