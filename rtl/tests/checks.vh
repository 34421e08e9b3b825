// ------------------------------------------------------------------------------------------------
// checks.vh: figure checks and the bench verdict
// ------------------------------------------------------------------------------------------------
    integer     failures = 0;

    task automatic check(input string name, input integer got, input integer expected);
        $display("%s = %0d", name, got);
        if (got !== expected) begin
            $display("FAIL %s: %0d, expected %0d", name, got, expected);
            failures = failures + 1;
        end
    endtask

    task automatic finish_bench;
        if (failures == 0) begin
            $display("PASS %s", BENCH);
            $finish;
        end else begin
            $display("FAIL %s: %0d checks", BENCH, failures);
            $fatal(1);
        end
    endtask
