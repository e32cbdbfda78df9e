// Counted checks and the scan for unknown outputs, shared by the logic testbenches.
// The including module declares checks, failures and unknown_outputs.

task automatic check(bit condition, string what);
    checks++;
    if (!condition) begin
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    end
endtask

task automatic scan_unknowns(string when, logic [63:0] outputs, int width);
    for (int index = 0; index < width; index++) begin
        if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t ns (%s): output bit %0d is %b", $time, when, index, outputs[index]);
        end
    end
endtask
