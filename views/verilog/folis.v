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
        // A -> Y: rise = cell_rise, fall = cell_fall at 196.999 ns, 0.00593164 pF (tt_025C_0v45); 764.363 ns, 0.005707 pF (ss_025C_0v45)
        (A -=> Y) = (190.186:190.186:605.046, 238.178:238.178:1317.470);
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
        // A -> Y: rise = cell_rise, fall = cell_fall at 245.384 ns, 0.00593268 pF (tt_025C_0v45); 880.986 ns, 0.00570736 pF (ss_025C_0v45)
        (A -=> Y) = (234.658:234.658:720.580, 301.321:301.321:1396.980);
        // B -> Y: rise = cell_rise, fall = cell_fall at 260.095 ns, 0.00593268 pF (tt_025C_0v45); 925.937 ns, 0.00570736 pF (ss_025C_0v45)
        (B -=> Y) = (257.503:257.503:777.119, 357.310:357.310:1661.140);
        // C -> Y: rise = cell_rise, fall = cell_fall at 270.86 ns, 0.00593268 pF (tt_025C_0v45); 959.591 ns, 0.00570736 pF (ss_025C_0v45)
        (C -=> Y) = (273.380:273.380:815.017, 390.421:390.421:1805.710);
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
        // A -> Y: rise = cell_rise, fall = cell_fall at 260.615 ns, 0.00593292 pF (tt_025C_0v45); 1057.73 ns, 0.0057072 pF (ss_025C_0v45)
        (A -=> Y) = (293.758:293.758:885.904, 373.389:373.389:2230.140);
        // B -> Y: rise = cell_rise, fall = cell_fall at 256.229 ns, 0.00593292 pF (tt_025C_0v45); 1038.54 ns, 0.0057072 pF (ss_025C_0v45)
        (B -=> Y) = (263.397:263.397:803.454, 344.639:344.639:2003.130);
        // C -> Y: rise = cell_rise, fall = cell_fall at 254.748 ns, 0.00593292 pF (tt_025C_0v45); 1010.22 ns, 0.0057072 pF (ss_025C_0v45)
        (C -=> Y) = (220.174:220.174:679.078, 314.565:314.565:1767.110);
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
