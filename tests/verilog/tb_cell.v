// tb_cell.v -- drives a sequence of input vectors into one two- or
// three-input cell (output Y) and checks Y and, where asked, the delay
// from the input change to the Y change. The sequence is the file
// steps.vh, which the test writes (tests/test_verilog.tcl): one line
//     step(VECTOR, WANT_Y, WANT_DELAY_NS);
// per vector, VECTOR = {A, B, C} (three inputs) or {1'b0, A, B} (two);
// WANT_DELAY_NS < 0 checks the level only. Command line:
//   iverilog -gspecify -DCELL=<module> [-DTHREE] -DSETTLE=<ns>
//            -I <folder of steps.vh> -I tests/verilog (tb_end.vh) [-DUSE_POWER_PINS] [-Tmin|-Ttyp|-Tmax]
// Prints one "FOLIS-TB ok|FAIL" line per check, then "FOLIS-TB PASS n
// checks" or "FOLIS-TB FAIL ...", and "FOLIS-END tb_cell" as its last line.
`timescale 1ns/1ps
module tb_cell;
    reg A, B, C;
    wire Y;
`ifdef USE_POWER_PINS
    reg VGND, VNB, VPB, VPWR;
  `ifdef THREE
    `CELL dut (.A(A), .B(B), .C(C), .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR), .Y(Y));
  `else
    `CELL dut (.A(A), .B(B), .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR), .Y(Y));
  `endif
`else
  `ifdef THREE
    `CELL dut (.A(A), .B(B), .C(C), .Y(Y));
  `else
    `CELL dut (.A(A), .B(B), .Y(Y));
  `endif
`endif
    realtime t0, ty;
    real d;
    integer checks, errors;
    always @(Y) ty = $realtime;

    // Drives the inputs to V, waits SETTLE, checks Y === want_y and, when
    // want_d >= 0, that Y changed want_d ns after the inputs, within 1 ps.
    task step(input [2:0] v, input want_y, input real want_d);
        begin
            t0 = $realtime;
            ty = -1.0;
`ifdef THREE
            {A, B, C} = v;
`else
            {A, B} = v[1:0];
`endif
            #(`SETTLE);
            d = ty - t0;
            checks = checks + 1;
            if (Y !== want_y) begin
                errors = errors + 1;
                $display("FOLIS-TB FAIL in=%b: Y=%b, want %b", v, Y, want_y);
            end else if (want_d >= 0 && (d - want_d > 0.001 || want_d - d > 0.001)) begin
                errors = errors + 1;
                $display("FOLIS-TB FAIL in=%b: Y=%b after %.3f ns, want %.3f ns", v, Y, d, want_d);
            end else if (want_d >= 0)
                $display("FOLIS-TB ok in=%b: Y=%b after %.3f ns", v, Y, d);
            else
                $display("FOLIS-TB ok in=%b: Y=%b", v, Y);
        end
    endtask

    initial begin
        checks = 0;
        errors = 0;
        C = 0;
`ifdef USE_POWER_PINS
        VGND = 0; VNB = 0; VPB = 1; VPWR = 1;
`endif
`include "steps.vh"
`include "tb_end.vh"
        $display("FOLIS-END tb_cell");
        $finish;
    end
endmodule
