// tb_inv_1.v -- drives every input vector of folis__inv_1 and checks Y and
// the delay from each A change to the Y change against the values given on
// the iverilog command line (ns, taken by the test from the Liberty file):
//   -DRISE=<ns> -DFALL=<ns> -DSETTLE=<ns>   [-DUSE_POWER_PINS] -I tests/verilog (tb_end.vh)
// Compile with -gspecify so that the model's specify delays apply. Prints
// one "FOLIS-TB ok|FAIL" line per check, then "FOLIS-TB PASS n checks" or
// "FOLIS-TB FAIL ...", and "FOLIS-END tb_inv_1" as its last line.
`timescale 1ns/1ps
module tb_inv_1;
    reg A;
    wire Y;
`ifdef USE_POWER_PINS
    reg VGND, VNB, VPB, VPWR;
    folis__inv_1 dut (.A(A), .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR), .Y(Y));
`else
    folis__inv_1 dut (.A(A), .Y(Y));
`endif
    realtime t0, ty;
    real d;
    integer checks, errors;
    always @(Y) ty = $realtime;

    // Drives A = v, waits SETTLE, checks Y === want_y and, when want_d >= 0,
    // that Y changed want_d ns after A, within 1 ps.
    task step(input v, input want_y, input real want_d);
        begin
            t0 = $realtime;
            A = v;
            #(`SETTLE);
            d = ty - t0;
            checks = checks + 1;
            if (Y !== want_y) begin
                errors = errors + 1;
                $display("FOLIS-TB FAIL A=%b: Y=%b, want %b", v, Y, want_y);
            end else if (want_d >= 0 && (d - want_d > 0.001 || want_d - d > 0.001)) begin
                errors = errors + 1;
                $display("FOLIS-TB FAIL A=%b: delay %.3f ns, want %.3f ns", v, d, want_d);
            end else
                $display("FOLIS-TB ok A=%b: Y=%b after %.3f ns", v, Y, d);
        end
    endtask

    initial begin
        checks = 0;
        errors = 0;
`ifdef USE_POWER_PINS
        VGND = 0; VNB = 0; VPB = 1; VPWR = 1;
`endif
        step(0, 1'b1, -1.0);      // from x: level only
        step(1, 1'b0, `FALL);     // A rises, Y falls: cell_fall
        step(0, 1'b1, `RISE);     // A falls, Y rises: cell_rise
        step(1, 1'b0, `FALL);
`include "tb_end.vh"
        $display("FOLIS-END tb_inv_1");
        $finish;
    end
endmodule
