// ------------------------------------------------------------
// check.svh: pass and fail counting for the testbenches
// ------------------------------------------------------------
int passed = 0;
int failed = 0;

task automatic check(input string name, input bit ok, input string detail = "");
    if (ok) begin
        passed++;
        $display("PASS %s", name);
    end else begin
        failed++;
        $display("FAIL %s: %s", name, detail);
    end
endtask

task automatic finish_checks(input string bench);
    $display("%s: %0d passed, %0d failed", bench, passed, failed);
    $finish;
endtask
