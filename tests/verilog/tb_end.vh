// tb_end.vh -- the end of both testbenches (tb_inv_1.v, tb_cell.v), included
// at the end of their initial block: with USE_POWER_PINS, Y must be x with
// VPWR at 0; then the verdict line over every check.
`ifdef USE_POWER_PINS
        VPWR = 0;
        #(`SETTLE);
        checks = checks + 1;
        if (Y !== 1'bx) begin
            errors = errors + 1;
            $display("FOLIS-TB FAIL VPWR=0: Y=%b, want x", Y);
        end else
            $display("FOLIS-TB ok VPWR=0: Y=x");
        VPWR = 1;
`endif
        if (errors == 0)
            $display("FOLIS-TB PASS %0d checks", checks);
        else
            $display("FOLIS-TB FAIL %0d of %0d checks", errors, checks);
