// Folis library: Verilog models of 4 cells (Folis library specification, §6).
// Written by folis::verilog::write from the Liberty files:
//   folis__tt_025C_0v45.lib (corner tt_025C_0v45)
//   folis__ss_025C_0v45.lib (corner ss_025C_0v45)
// Ports in ASCII order (Folis library specification, §2); VGND, VNB, VPB, VPWR
// only with `define USE_POWER_PINS, and then an output is x unless VPWR = 1
// and VGND = 0. Logic: each output's Liberty function.
// Specify paths: one per Liberty timing group (arc), (related pin => output)
// = (rise, fall) in ns; a timing group with a `when` gives a state-dependent
// path, if (COND) (...), COND its `when` in Verilog. Delays:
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
        // A -> Y: rise = cell_rise, fall = cell_fall at 197.012 ns, 0.005933 pF (tt_025C_0v45); 764.361 ns, 0.00570696 pF (ss_025C_0v45)
        (A -=> Y) = (190.211:190.211:605.043, 238.210:238.210:1317.470);
    endspecify
endmodule
`endcelldefine

`celldefine
module folis__nand3_1 (
`ifdef USE_POWER_PINS
    A, B, C, VGND, VNB, VPB, VPWR, Y
`else
    A, B, C, Y
`endif
);
    input A;
    input B;
    input C;
    output Y;
`ifdef USE_POWER_PINS
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
    wire folis_pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
    // Y = !(A&B&C) (Liberty function)
`ifdef USE_POWER_PINS
    assign Y = folis_pwrgood ? ~((A & B) & C) : 1'bx;
`else
    assign Y = ~((A & B) & C);
`endif
    specify
        // A -> Y: rise = cell_rise, fall = cell_fall at 245.347 ns, 0.00593284 pF (tt_025C_0v45); 880.45 ns, 0.0057002 pF (ss_025C_0v45)
        (A -=> Y) = (234.645:234.645:720.080, 301.309:301.309:1395.930);
        // B -> Y: rise = cell_rise, fall = cell_fall at 260.1 ns, 0.00593284 pF (tt_025C_0v45); 925.242 ns, 0.0057002 pF (ss_025C_0v45)
        (B -=> Y) = (257.508:257.508:776.544, 357.316:357.316:1659.990);
        // C -> Y: rise = cell_rise, fall = cell_fall at 270.88 ns, 0.00593284 pF (tt_025C_0v45); 958.896 ns, 0.0057002 pF (ss_025C_0v45)
        (C -=> Y) = (273.391:273.391:814.434, 390.434:390.434:1804.530);
    endspecify
endmodule
`endcelldefine

`celldefine
module folis__nor3_1 (
`ifdef USE_POWER_PINS
    A, B, C, VGND, VNB, VPB, VPWR, Y
`else
    A, B, C, Y
`endif
);
    input A;
    input B;
    input C;
    output Y;
`ifdef USE_POWER_PINS
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
    wire folis_pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
    // Y = !(A|B|C) (Liberty function)
`ifdef USE_POWER_PINS
    assign Y = folis_pwrgood ? ~((A | B) | C) : 1'bx;
`else
    assign Y = ~((A | B) | C);
`endif
    specify
        // A -> Y: rise = cell_rise, fall = cell_fall at 260.643 ns, 0.00593268 pF (tt_025C_0v45); 1057.22 ns, 0.00570236 pF (ss_025C_0v45)
        (A -=> Y) = (293.765:293.765:885.543, 373.398:373.398:2229.230);
        // B -> Y: rise = cell_rise, fall = cell_fall at 256.224 ns, 0.00593268 pF (tt_025C_0v45); 1038.03 ns, 0.00570236 pF (ss_025C_0v45)
        (B -=> Y) = (263.392:263.392:803.090, 344.632:344.632:2002.240);
        // C -> Y: rise = cell_rise, fall = cell_fall at 254.736 ns, 0.00593268 pF (tt_025C_0v45); 1010.09 ns, 0.00570236 pF (ss_025C_0v45)
        (C -=> Y) = (220.167:220.167:678.865, 314.556:314.556:1766.410);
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
