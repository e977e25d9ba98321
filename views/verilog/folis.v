// Folis library: Verilog models of 2 cells (Folis library specification, §6).
// Written by folis::verilog::write from the Liberty files:
//   folis__tt_025C_0v45.lib (corner tt_025C_0v45)
//   folis__ss_025C_0v45.lib (corner ss_025C_0v45)
// Ports in ASCII order (Folis library specification, §2); VGND, VNB, VPB, VPWR
// only with `define USE_POWER_PINS, and then an output is x unless VPWR = 1
// and VGND = 0. Logic: each output's Liberty function.
// Specify delays (ns), for each arc (related pin => output) = (rise, fall):
// cell_rise and cell_fall at the middle entry of each table,
// index_1[(n1-1)/2] (input transition) and index_2[(n2-1)/2] (load).
// min:typ:max = least over the files : the file of corner tt_025C_0v45 : greatest over the files.
// Simulate with iverilog -gspecify (and -Tmin or -Tmax for the other values).
`timescale 1ns/1ps

`celldefine
module folis__inv_1 (
`ifdef USE_POWER_PINS
    A, VGND, VNB, VPB, VPWR, Y
`else
    A, Y
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
    wire folis_pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
    // Y = !A (Liberty function)
`ifdef USE_POWER_PINS
    assign Y = folis_pwrgood ? ~A : 1'bx;
`else
    assign Y = ~A;
`endif
    specify
        // A -> Y: rise = cell_rise, fall = cell_fall at 196.99 ns, 0.00593164 pF (tt_025C_0v45); 763.199 ns, 0.00570444 pF (ss_025C_0v45)
        (A -=> Y) = (190.228:190.228:604.690, 238.309:238.309:1317.220);
    endspecify
endmodule
`endcelldefine

`celldefine
module folis__fill_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
    // No signal pin and no logic: its power and body pins only, as the kit's fill cells.
`ifdef USE_POWER_PINS
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine
