// tiny -- the tiny block of the Folis flow: a small form of the checker8
// block (Folis library specification, §10). Each input a[i] passes through
// two inverters to y[i]; the inner net is n[i].
//
// Yosys's opt_expr folds a double inversion even when the inner wire carries
// (* keep *), so each rank of inverters is a module of its own with
// (* keep_hierarchy *): synthesis maps each rank alone, then synth.tcl
// flattens the mapped netlist (8 folis__inv_1 in all).
module tiny (
    input  wire [3:0] a,
    output wire [3:0] y
);
    (* keep *) wire [3:0] n;
    tiny_not first  (.a(a), .y(n));
    tiny_not second (.a(n), .y(y));
endmodule

(* keep_hierarchy *)
module tiny_not (
    input  wire [3:0] a,
    output wire [3:0] y
);
    assign y = ~a;
endmodule
