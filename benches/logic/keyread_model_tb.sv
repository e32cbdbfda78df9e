// Self-checking testbench of keyread_ctrl closing the loop through the noiseless loop model.

`timescale 1ns / 1ps

module keyread_model_tb;

    localparam real PERIOD = 50.0;

    // The smallest input that decides within 511 cycles is about 18 uV with the typical parameters.
    // No cell is placed between these two margins, where either outcome would be right.
    localparam real UNDECIDED_BELOW = 9e-6;
    localparam real DECIDED_ABOVE = 36e-6;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    wire q_up;
    wire q_dn;
    wire [15:0] key;
    wire [15:0] undecided;
    wire done;
    wire busy;
    wire [15:0] sel;
    wire int_rst;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;

    keyread_ctrl dut (.*);
    keyread_analog model (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Both signs at 0.25, 0.5, 1, 2 and 8 mV, tens of uV and inputs too small to decide, then a
    // column read with -0.35 mV of die offset, where the small positive cells turn negative or cancel
    real columns [2][16] = '{
        '{0.25e-3, -0.25e-3, 0.5e-3, -0.5e-3, 2e-3, -2e-3, 8e-3, -8e-3,
          40e-6, -40e-6, 0.0, 5e-6, -60e-6, 1e-3, -3e-6, -0.1e-3},
        '{0.2e-3, 0.35e-3, 0.3e-3, 0.4e-3, -0.2e-3, 0.6e-3, 2.35e-3, -1.65e-3,
          0.3465e-3, 8e-3, -8e-3, 0.0, 0.39e-3, 0.31e-3, 1e-3, -1e-3}
    };

    `include "checks.svh"

    task automatic count_unknowns(string when);
        scan_unknowns(when, 64'({key, undecided, done, busy, sel, int_rst, q_up, q_dn}), 53);
    endtask

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // One readout of a known column, every cell checked against the sign of its input
    task automatic readout(string name, int column, real die_offset);
        real full_scale;
        real input_v;
        real ideal;
        int measured;
        bit sel_held;
        logic [15:0] cell_select;
        logic [15:0] expected_key;
        logic [15:0] expected_undecided;

        full_scale = model.idac_a * model.window_s / (model.gm_s * model.period_s);
        for (int index = 0; index < 16; index++) model.cell_v[index] = columns[column][index];
        model.die_offset_v = die_offset;
        expected_key = '0;
        expected_undecided = '0;

        @(posedge clk);
        #7 start = 1'b1;
        repeat (3) @(posedge clk);
        #11 start = 1'b0;

        for (int index = 0; index < 16; index++) begin
            input_v = columns[column][index] + model.offset_v + die_offset;
            cell_select = 16'd1 << index;
            wait (sel[index] === 1'b1 && busy === 1'b1);
            while (int_rst === 1'b1) @(negedge clk) #2;

            // Conversion, from the release to the flag
            measured = 0;
            sel_held = 1'b1;
            while (int_rst !== 1'b1) begin
                if (sel !== cell_select) sel_held = 1'b0;
                @(negedge clk);
                #2 measured++;
                if (measured > 520) break;
            end

            check(sel_held, $sformatf("%s cell %0d: sel was not %h through the conversion", name, index, cell_select));
            check(measured >= 1 && measured <= 511, $sformatf("%s cell %0d: %0d cycles, outside 1 to 511", name, index, measured));
            if (magnitude(input_v) < UNDECIDED_BELOW) begin
                expected_undecided[index] = 1'b1;
                check(undecided[index] === 1'b1 && measured == 511,
                      $sformatf("%s cell %0d at %.1f uV: undecided %b after %0d cycles, expected undecided after 511",
                                name, index, input_v * 1e6, undecided[index], measured));
            end else if (magnitude(input_v) > DECIDED_ABOVE) begin
                expected_key[index] = input_v > 0.0;
                check(undecided[index] === 1'b0 && key[index] === expected_key[index],
                      $sformatf("%s cell %0d at %.1f uV: key %b undecided %b, expected key %b", name, index,
                                input_v * 1e6, key[index], undecided[index], expected_key[index]));

                // A second-order loop needs about sqrt(768 * VFS / |vin|) cycles below full scale
                if (magnitude(input_v) < full_scale) begin
                    ideal = $sqrt(768.0 * full_scale / magnitude(input_v));
                    check(measured >= ideal * 0.97 - 3.0 && measured <= ideal * 1.03 + 3.0,
                          $sformatf("%s cell %0d at %.1f uV: %0d cycles, about %.0f expected", name, index,
                                    input_v * 1e6, measured, ideal));
                end
            end else begin
                $display("FAIL: %s cell %0d at %.1f uV lies between the undecided and decided margins", name, index, input_v * 1e6);
                failures++;
            end
        end

        wait (done === 1'b1);
        #2;
        count_unknowns({name, " after done"});
        check((key & ~expected_undecided) === expected_key,
              $sformatf("%s: key %h, expected %h on the decided cells", name, key, expected_key));
        check(undecided === expected_undecided, $sformatf("%s: undecided %h, expected %h", name, undecided, expected_undecided));
        check(busy === 1'b0 && int_rst === 1'b1, $sformatf("%s: busy %b, int_rst %b after done", name, busy, int_rst));

        // q holds the last decision until the next rising edge, which sees int_rst high
        @(posedge clk);
        #2;
        check(q_up === 1'b0 && q_dn === 1'b0, $sformatf("%s: q_up %b, q_dn %b a rising edge after done", name, q_up, q_dn));
    endtask

    initial begin
        string params_path;
        bit loaded;

        if (!$value$plusargs("params=%s", params_path)) params_path = "tests/cases/model/typical.params";
        model.load_params(params_path, loaded);
        if (!loaded) begin
            $display("FAIL: %s", model.params_error);
            $display("model_checks = %0d", checks);
            $display("failures = %0d", failures + 1);
            $display("unknown_outputs = %0d", unknown_outputs);
            $finish;
        end
        model.noise_on = 1'b0;

        #5 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        @(posedge clk);
        #5 rst_n = 1'b1;
        repeat (4) @(negedge clk);
        count_unknowns("after reset");

        readout("plain", 0, 0.0);
        readout("die offset", 1, -0.35e-3);

        $display("model_checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Watchdog by cycle count
    initial begin
        repeat (20000) @(posedge clk);
        $display("FAIL: the testbench did not finish within 20000 cycles");
        $display("model_checks = %0d", checks);
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
