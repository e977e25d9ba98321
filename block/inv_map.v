// inv_map.v -- Yosys techmap: Yosys's inverter to the Folis inverter. Used by
// synth.tcl for a design built from folis__inv_1 alone (the tiny block): ABC
// refuses a library of fewer than three cell classes. The block's cell check
// then rejects any other cell left in the netlist.
module \$_NOT_ (input A, output Y);
    folis__inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
