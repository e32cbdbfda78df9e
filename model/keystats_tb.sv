// Population testbench: keyread_ctrl and the loop model read each die's column many times.

`timescale 1ns / 1ps

module keystats_tb;

    localparam real PERIOD = 50.0;
    localparam int MAX_DIES = 1024;
    localparam int READ_CYCLE_LIMIT = 9000;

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

    keyread_ctrl control (.*);
    keyread_analog model (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Run settings
    string params_path;
    string cells_path;
    string out_path;
    int reads = 1;
    longint unsigned base_seed = 64'd1;
    int noise = 1;
    int draws = 0;

    // Dies
    int die_count = 0;
    int die_index [MAX_DIES];
    real die_offset [MAX_DIES];
    real die_cell [MAX_DIES][16];

    // Per-read counters
    int cell_cycles [16];
    int read_cycles = 0;
    bit reading = 1'b0;

    // Quantizer states over every counted cycle of the run
    longint counted_cycles = 0;
    longint up_cycles = 0;
    longint down_cycles = 0;

    // Each cell's cycle count is the number of falling edges that saw int_rst low, which is the
    // number of q values the logic added up. int_rst and sel are read before the edge updates them.
    always @(negedge clk) begin
        if (rst_n && int_rst === 1'b0) begin
            for (int index = 0; index < 16; index++) if (sel[index]) cell_cycles[index]++;
            counted_cycles++;
            up_cycles += q_up === 1'b1;
            down_cycles += q_dn === 1'b1;
        end
    end

    always @(posedge clk) begin
        if (reading) begin
            read_cycles++;
            if (read_cycles > READ_CYCLE_LIMIT)
                $fatal(1, "keystats: a read did not reach done within %0d cycles", READ_CYCLE_LIMIT);
        end
    end

    // Cells file
    // One line a die: "die offset_v c0 ... c15", '#' starts a comment
    task automatic read_cells(string path);
        string line;
        string token;
        string tokens [18];
        int file;
        int line_number = 0;
        int position;
        int count;
        real value;
        bit parsed;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "keystats: cannot open the cells file '%s'", path);
        while ($fgets(line, file) > 0) begin
            line_number++;
            position = 0;
            count = 0;
            model.next_token(line, position, token);
            while (token != "") begin
                if (count < 18) tokens[count] = token;
                count++;
                model.next_token(line, position, token);
            end
            if (count == 0) continue;
            if (count != 18)
                $fatal(1, "keystats: %s:%0d: %0d fields, expected a die index, its offset and 16 cells", path, line_number, count);
            if (die_count == MAX_DIES) $fatal(1, "keystats: %s: more than %0d dies", path, MAX_DIES);

            model.parse_count(tokens[0], parsed, die_index[die_count]);
            if (!parsed)
                $fatal(1, "keystats: %s:%0d: die index '%s' is not a whole number", path, line_number, tokens[0]);
            for (int other = 0; other < die_count; other++)
                if (die_index[other] == die_index[die_count])
                    $fatal(1, "keystats: %s:%0d: die %0d is given twice", path, line_number, die_index[die_count]);
            for (int field = 1; field < 18; field++) begin
                model.parse_real(tokens[field], parsed, value);
                if (!parsed)
                    $fatal(1, "keystats: %s:%0d: '%s' is not a number", path, line_number, tokens[field]);
                if (field == 1) die_offset[die_count] = value;
                else die_cell[die_count][field - 2] = value;
            end
            die_count++;
        end
        $fclose(file);
        if (die_count == 0) $fatal(1, "keystats: %s holds no die", path);
    endtask

    // Seed of one read, from the base seed, the die and the read
    function automatic longint unsigned read_seed(int die, int read);
        longint unsigned hash = model.mix64(base_seed);
        hash = model.mix64(hash ^ longint'(die));
        return model.mix64(hash ^ longint'(read));
    endfunction

    // Generator check
    // Draws the white part alone and prints its variance beside the set one, then stops.
    task automatic check_white(int count);
        real value;
        real sum = 0.0;
        real square_sum = 0.0;
        real mean;
        model.noise_on = 1'b1;
        model.reseed(base_seed);
        for (int index = 0; index < count; index++) begin
            value = model.white_draw();
            sum += value;
            square_sum += value * value;
        end
        mean = sum / count;
        $display("white_draws = %0d", count);
        $display("white_mean_v = %.6e", mean);
        $display("white_variance_v2 = %.6e", square_sum / count - mean * mean);
        $display("white_variance_set_v2 = %.6e", model.noise_white_v * model.noise_white_v / model.period_s);
    endtask

    initial begin
        int out;
        int undecided_count;
        bit loaded;

        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "keystats: +params=FILE is required");
        model.load_params(params_path, loaded);
        if (!loaded) $fatal(1, "keystats: %s", model.params_error);
        void'($value$plusargs("seed=%d", base_seed));
        if ($value$plusargs("draws=%d", draws)) begin
            if (draws < 2) $fatal(1, "keystats: +draws must be at least 2");
            check_white(draws);
            $finish;
        end

        if (!$value$plusargs("cells=%s", cells_path)) $fatal(1, "keystats: +cells=FILE is required");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "keystats: +out=FILE is required");
        void'($value$plusargs("reads=%d", reads));
        void'($value$plusargs("noise=%d", noise));
        if (reads < 1) $fatal(1, "keystats: +reads must be at least 1");
        if (noise != 0 && noise != 1) $fatal(1, "keystats: +noise must be 0 or 1");
        read_cells(cells_path);
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "keystats: cannot write '%s'", out_path);
        model.noise_on = noise == 1;
        undecided_count = 0;

        // Reset and its release
        #5 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        @(posedge clk);
        #5 rst_n = 1'b1;
        repeat (3) @(negedge clk);

        for (int die = 0; die < die_count; die++) begin
            for (int read = 0; read < reads; read++) begin
                // Column and noise of this read, set while the model is held in reset
                for (int index = 0; index < 16; index++) begin
                    model.cell_v[index] = die_cell[die][index];
                    cell_cycles[index] = 0;
                end
                model.die_offset_v = die_offset[die];
                if (model.noise_on) model.reseed(read_seed(die_index[die], read));
                read_cycles = 0;
                reading = 1'b1;

                @(posedge clk);
                #5 start = 1'b1;
                wait (busy === 1'b1);
                start = 1'b0;
                wait (done === 1'b1);
                reading = 1'b0;

                $fwrite(out, "%0d %0d %04h %04h", die_index[die], read, key, undecided);
                for (int index = 0; index < 16; index++) $fwrite(out, " %0d", cell_cycles[index]);
                $fwrite(out, "\n");
                for (int index = 0; index < 16; index++) undecided_count += undecided[index];
            end
        end
        $fclose(out);

        $display("keystats: %0d dies, %0d reads each, %0d cells, %0d undecided", die_count, reads,
                 die_count * reads * 16, undecided_count);
        $display("counted_cycles = %0d", counted_cycles);
        $display("up_cycles = %0d", up_cycles);
        $display("down_cycles = %0d", down_cycles);
        $finish;
    end

endmodule
