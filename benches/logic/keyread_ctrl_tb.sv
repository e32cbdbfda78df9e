// Self-checking testbench of keyread_ctrl against a reference model of the two accumulators.

`timescale 1ns / 1ps

module keyread_ctrl_tb;

    localparam real PERIOD = 50.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic q_up = 1'b0;
    logic q_dn = 1'b0;
    wire [15:0] key;
    wire [15:0] undecided;
    wire done;
    wire busy;
    wire [15:0] sel;
    wire int_rst;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    keyread_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Quantizer stand-in
    // Each cell follows a script of q values, indexed by the cycles since the release of int_rst.
    // q changes 3 ns after the rising edge, as the comparators and their latches do.
    int script [16];
    int counted;
    int settle_q;

    function automatic int script_q(int kind, int cycle);
        case (kind)
            0: return 1;
            1: return -1;
            2: return 0;
            3: return cycle == 1 ? 1 : 0;                 // reaches exactly +384 at cycle 384
            4: return cycle == 1 ? -1 : 0;                // reaches exactly -384 at cycle 384
            5: return cycle == 128 ? 1 : 0;               // reaches +384 at cycle 511 exactly
            6: return cycle == 129 ? 1 : 0;               // stops at +383 at cycle 511
            7: return cycle == 128 ? -1 : 0;              // reaches -384 at cycle 511 exactly
            8: return (cycle % 3 == 0) ? 1 : ((cycle % 3 == 1) ? -1 : 0);
            9: return (cycle % 7 == 0) ? -1 : ((cycle % 2 == 0) ? 1 : 0);
            10: return (cycle % 5 == 0) ? 1 : -((cycle % 2));
            11: return (cycle < 20) ? 1 : -1;            // large swing of A1 before the flag
            default: return 0;
        endcase
    endfunction

    task automatic model(input int kind, output int cycles, output int bit_value, output int is_undecided);
        int first_sum = 0;
        int second_sum = 0;
        for (int cycle = 1; cycle <= 511; cycle++) begin
            first_sum += script_q(kind, cycle);
            second_sum += first_sum;
            if (second_sum >= 384 || second_sum <= -384 || cycle == 511) begin
                cycles = cycle;
                bit_value = second_sum >= 384;
                is_undecided = second_sum < 384 && second_sum > -384;
                return;
            end
        end
    endtask

    always @(posedge clk) begin
        int level;
        #3;
        if (rst_n === 1'b0) begin
            q_up = 1'bx;
            q_dn = 1'bx;
        end else begin
            level = int_rst ? settle_q : script_q(script[dut_cell()], counted + 1);
            q_up = level > 0;
            q_dn = level < 0;
        end
    end

    function automatic int dut_cell();
        for (int index = 0; index < 16; index++) if (sel[index]) return index;
        return 0;
    endfunction

    // Reads int_rst before the edge updates it, so the release edge itself is not counted
    always @(negedge clk) begin
        if (rst_n && !int_rst) counted++;
        else counted = 0;
    end

    `include "checks.svh"

    task automatic count_unknowns(string when);
        scan_unknowns(when, 64'({key, undecided, done, busy, sel, int_rst}), 51);
    endtask

    task automatic idle_state(string when);
        check(sel === 16'h0001, $sformatf("%s: sel is %h, not cell 0", when, sel));
        check(int_rst === 1'b1, $sformatf("%s: int_rst is not asserted", when));
        check(busy === 1'b0, $sformatf("%s: busy is asserted", when));
    endtask

    task automatic reset_during_readout();
        start = 1'b0;
        rst_n = 1'b0;
        #1 idle_state("asynchronous reset during a readout");
        count_unknowns("asynchronous reset during a readout");
    endtask

    // One readout of 16 cells, checked cell by cell against the model
    task automatic readout(string name, bit hold_start);
        int cycles;
        int bit_value;
        int is_undecided;
        int settle;
        int measured;
        logic [15:0] expected_key;
        logic [15:0] expected_undecided;

        expected_key = '0;
        expected_undecided = '0;
        @(posedge clk);
        #7 start = 1'b1;
        if (!hold_start) begin
            repeat (3) @(posedge clk);
            #11 start = 1'b0;
        end

        for (int index = 0; index < 16; index++) begin
            model(script[index], cycles, bit_value, is_undecided);
            expected_key[index] = bit_value;
            expected_undecided[index] = is_undecided;
            settle = 0;
            wait (sel[index] === 1'b1 && busy === 1'b1);
            while (int_rst === 1'b1) begin
                @(negedge clk);
                #2 settle++;
                check(sel[index] === 1'b1, $sformatf("%s cell %0d: sel moved during settling", name, index));
            end
            check(settle == 8 || index == 0 && settle >= 8, $sformatf("%s cell %0d: %0d settling cycles, not 8", name, index, settle));
            measured = 0;
            while (int_rst === 1'b0) begin
                @(negedge clk);
                #2 measured++;
                if (measured > 520) break;
            end
            check(measured == cycles, $sformatf("%s cell %0d (script %0d): flag after %0d cycles, model %0d", name, index, script[index], measured, cycles));
            check(key[index] === expected_key[index], $sformatf("%s cell %0d: key %b, model %b", name, index, key[index], expected_key[index]));
            check(undecided[index] === expected_undecided[index], $sformatf("%s cell %0d: undecided %b, model %b", name, index, undecided[index], expected_undecided[index]));
        end
        wait (done === 1'b1);
        #2;
        check(key === expected_key, $sformatf("%s: key %h, model %h", name, key, expected_key));
        check(undecided === expected_undecided, $sformatf("%s: undecided %h, model %h", name, undecided, expected_undecided));
        idle_state({name, " after done"});
    endtask

    initial begin
        // Reset with unknown inputs, from the unknown state of power-up
        start = 1'bx;
        #5 rst_n = 1'b0;
        #1;
        count_unknowns("in reset");
        repeat (3) @(negedge clk);
        count_unknowns("in reset, three edges later");
        idle_state("in reset");
        start = 1'b0;

        // Reset release takes two falling edges, and start takes three
        @(posedge clk);
        #5 rst_n = 1'b1;
        repeat (4) @(negedge clk);
        count_unknowns("after reset");
        idle_state("idle after reset");
        @(posedge clk);
        #5 start = 1'b1;
        repeat (2) @(negedge clk);
        #1 check(busy === 1'b0, "busy rose before start passed its two flops");
        @(negedge clk);
        #1 check(busy === 1'b1, "busy did not rise on the third falling edge after start");
        reset_during_readout();

        // A start that rises between the reset release and the first sampling edge
        @(posedge clk);
        #5 rst_n = 1'b1;
        repeat (2) @(negedge clk);
        #10 start = 1'b1;
        repeat (3) @(negedge clk);
        #1 check(busy === 1'b1, "a start just after the reset release was lost");
        reset_during_readout();
        @(posedge clk);
        #5 rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // Boundaries, constant and patterned inputs, with q = +1 during settling
        settle_q = 1;
        script = '{0, 1, 3, 4, 5, 6, 7, 8, 9, 10, 11, 0, 1, 8, 9, 10};
        readout("boundaries", 1'b0);

        // q = -1 during settling, two undecided cells, start held high past done
        settle_q = -1;
        script = '{2, 0, 1, 6, 11, 10, 9, 8, 7, 5, 4, 3, 1, 0, 8, 9};
        readout("start held", 1'b1);
        repeat (20) @(negedge clk);
        #1 check(busy === 1'b0, "a start held high past done began a second readout");
        check(key[1] === 1'b1 && key[2] === 1'b0, "key did not hold after done");
        start = 1'b0;

        // start pulses while busy are ignored
        settle_q = 0;
        script = '{0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1};
        fork
            readout("start while busy", 1'b0);
            begin
                repeat (200) @(posedge clk);
                #13 start = 1'b1;
                repeat (3) @(posedge clk);
                #13 start = 1'b0;
            end
        join

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Watchdog by cycle count
    initial begin
        repeat (40000) @(posedge clk);
        $display("FAIL: the testbench did not finish within 40000 cycles");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
