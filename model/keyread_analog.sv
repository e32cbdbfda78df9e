// Real-number model of the readout loop, from the selected cell's vin to the quantizer outputs.
// It steps the loop once a clock cycle, in two half-cycle steps, on the rising edge only. The logic
// updates int_rst and sel on the falling edge, so both are stable here and there is no race.

`timescale 1ns / 1ps

module keyread_analog (
    input  logic        clk,
    input  logic [15:0] sel,
    input  logic        int_rst,
    output logic        q_up,
    output logic        q_dn
);

    localparam int FLICKER_POLES = 13;
    localparam real PI = 3.14159265358979323846;

    // Physical parameters, SI units
    real period_s;
    real gm_s;
    real cint_f;
    real dc_gain;
    real idac_a;
    real window_s;
    real cs_ratio;
    real cff_ratio;
    real vq_up_v;
    real vq_dn_v;
    real offset_v;
    real noise_white_v;
    real flicker_corner_hz;
    bit params_loaded = 1'b0;
    string params_error = "";

    // Set by the testbench
    real cell_v [16];
    real die_offset_v = 0.0;
    bit noise_on = 1'b0;

    // Half-cycle coefficients
    real k_half;
    real leak_half;
    real k_dac;
    real white_sigma;
    real flicker_a [FLICKER_POLES];
    real flicker_sigma [FLICKER_POLES];
    real flicker_innovation [FLICKER_POLES];

    // Loop state
    real y1 = 0.0;
    real state2 = 0.0;
    real sample = 0.0;
    real y2 = 0.0;
    int q = 0;
    int selected;

    // Noise generator state
    longint unsigned rng [4];
    real flicker_state [FLICKER_POLES];
    bit spare_ready = 1'b0;
    real spare_normal;

    initial begin
        q_up = 1'b0;
        q_dn = 1'b0;
        for (int index = 0; index < 16; index++) cell_v[index] = 0.0;
        for (int pole = 0; pole < FLICKER_POLES; pole++) flicker_state[pole] = 0.0;
        reseed(64'd1);
    end

    // Text helpers, shared with the testbenches

    function automatic bit is_space(byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    // Gives the next whitespace-separated token from position on, or "" at the end or at a '#'
    task automatic next_token(input string line, inout int position, output string token);
        int first;
        token = "";
        while (position < line.len() && is_space(line[position])) position++;
        if (position >= line.len() || line[position] == "#") begin
            position = line.len();
            return;
        end
        first = position;
        while (position < line.len() && !is_space(line[position]) && line[position] != "#") position++;
        token = line.substr(first, position - 1);
    endtask

    function automatic string trimmed(string line);
        int last = line.len() - 1;
        while (last >= 0 && is_space(line[last])) last--;
        if (last < 0) return "";
        return line.substr(0, last);
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // Moves position past a run of digits and gives its length
    task automatic skip_digits(input string token, inout int position, output int count);
        count = 0;
        while (position < token.len() && is_digit(token[position])) begin
            position++;
            count++;
        end
    endtask

    // Accepts a decimal number with an optional sign, fraction and exponent, and nothing else
    task automatic parse_real(input string token, output bit ok, output real value);
        int position = 0;
        int digits;
        int more;
        ok = 1'b0;
        value = 0.0;
        if (position < token.len() && (token[position] == "+" || token[position] == "-")) position++;
        skip_digits(token, position, digits);
        if (position < token.len() && token[position] == ".") begin
            position++;
            skip_digits(token, position, more);
            digits += more;
        end
        if (digits == 0) return;
        if (position < token.len() && (token[position] == "e" || token[position] == "E")) begin
            position++;
            if (position < token.len() && (token[position] == "+" || token[position] == "-")) position++;
            skip_digits(token, position, more);
            if (more == 0) return;
        end
        if (position != token.len()) return;
        value = token.atoreal();
        ok = 1'b1;
    endtask

    task automatic parse_count(input string token, output bit ok, output int value);
        ok = 1'b0;
        value = 0;
        if (token.len() == 0 || token.len() > 9) return;
        for (int position = 0; position < token.len(); position++) begin
            if (!is_digit(token[position])) return;
            value = value * 10 + int'(token[position]) - 48;
        end
        ok = 1'b1;
    endtask

    // Parameter file
    // Lines are "name value". Every name must be given exactly once, so a file written for another
    // version of the model is refused instead of running with stale values.

    task automatic load_params(input string path, output bit ok);
        string names [13] = '{"period_s", "gm_s", "cint_f", "dc_gain", "idac_a", "window_s", "cs_ratio",
                              "cff_ratio", "vq_up_v", "vq_dn_v", "offset_v", "noise_white_v", "flicker_corner_hz"};
        bit [12:0] seen = '0;
        string line;
        string name;
        string token;
        string extra;
        real value;
        bit parsed;
        int file;
        int line_number = 0;
        int position;
        int found;

        ok = 1'b0;
        params_loaded = 1'b0;
        file = $fopen(path, "r");
        if (file == 0) begin
            params_error = $sformatf("cannot open the parameter file '%s'", path);
            return;
        end

        while ($fgets(line, file) > 0) begin
            line_number++;
            position = 0;
            next_token(line, position, name);
            if (name == "") continue;
            next_token(line, position, token);
            parse_real(token, parsed, value);
            next_token(line, position, extra);
            if (!parsed || extra != "") begin
                params_error = $sformatf("%s:%0d: expected 'name value', read '%s'", path, line_number, trimmed(line));
                $fclose(file);
                return;
            end

            found = -1;
            for (int index = 0; index < 13; index++) if (names[index] == name) found = index;
            if (found < 0 || seen[found]) begin
                params_error = $sformatf("%s:%0d: %s parameter '%s'", path, line_number, found < 0 ? "unknown" : "repeated", name);
                $fclose(file);
                return;
            end
            seen[found] = 1'b1;

            case (found)
                0: period_s = value;
                1: gm_s = value;
                2: cint_f = value;
                3: dc_gain = value;
                4: idac_a = value;
                5: window_s = value;
                6: cs_ratio = value;
                7: cff_ratio = value;
                8: vq_up_v = value;
                9: vq_dn_v = value;
                10: offset_v = value;
                11: noise_white_v = value;
                default: flicker_corner_hz = value;
            endcase
        end
        $fclose(file);

        for (int index = 0; index < 13; index++) begin
            if (!seen[index]) begin
                params_error = $sformatf("%s: parameter '%s' is missing", path, names[index]);
                return;
            end
        end
        if (period_s <= 0.0 || gm_s <= 0.0 || cint_f <= 0.0 || dc_gain <= 0.0 || noise_white_v < 0.0 || flicker_corner_hz < 0.0) begin
            params_error = $sformatf("%s: period_s, gm_s, cint_f and dc_gain must be positive, the noise figures not negative", path);
            return;
        end

        derive();
        params_loaded = 1'b1;
        params_error = "";
        ok = 1'b1;
    endtask

    // Coefficients of one half-cycle step
    // The flicker part is a sum of first-order processes with corners two a decade from 1 Hz to
    // 1 MHz, each with a variance of A*ln(sqrt(10)). Together they approximate a one-sided density
    // of A/f, where A is the white density squared times the corner frequency.
    function automatic void derive();
        real ratio = $sqrt(10.0);
        real flicker_coefficient = noise_white_v * noise_white_v * flicker_corner_hz;
        real corner_hz;

        k_half = gm_s * (period_s / 2.0) / cint_f;
        leak_half = $exp(-k_half / dc_gain);
        k_dac = idac_a * window_s / cint_f;

        // A one-sided density S averaged over T/2 has a variance of S/T
        white_sigma = noise_white_v / $sqrt(period_s);
        for (int pole = 0; pole < FLICKER_POLES; pole++) begin
            corner_hz = 10.0 ** (pole / 2.0);
            flicker_a[pole] = $exp(-2.0 * PI * corner_hz * period_s / 2.0);
            flicker_sigma[pole] = $sqrt(flicker_coefficient * $ln(ratio));
            flicker_innovation[pole] = $sqrt(1.0 - flicker_a[pole] * flicker_a[pole]) * flicker_sigma[pole];
        end
    endfunction

    // Random numbers
    // splitmix64 seeds xoshiro256**, and Box-Muller turns uniforms into normals. Everything is
    // 64-bit integer or double arithmetic, so Icarus and Verilator draw the same numbers.

    function automatic longint unsigned mix64(longint unsigned value);
        value = (value ^ (value >> 30)) * 64'hBF58476D1CE4E5B9;
        value = (value ^ (value >> 27)) * 64'h94D049BB133111EB;
        return value ^ (value >> 31);
    endfunction

    function automatic longint unsigned rotate(longint unsigned value, int count);
        return (value << count) | (value >> (64 - count));
    endfunction

    function automatic longint unsigned next_random();
        longint unsigned result = rotate(rng[1] * 64'd5, 7) * 64'd9;
        longint unsigned shifted = rng[1] << 17;
        rng[2] = rng[2] ^ rng[0];
        rng[3] = rng[3] ^ rng[1];
        rng[1] = rng[1] ^ rng[2];
        rng[0] = rng[0] ^ rng[3];
        rng[2] = rng[2] ^ shifted;
        rng[3] = rotate(rng[3], 45);
        return result;
    endfunction

    // Uniform in (0, 1), never 0, so the logarithm below is finite
    function automatic real uniform();
        return (real'(next_random() >> 11) + 0.5) * (1.0 / 9007199254740992.0);
    endfunction

    function automatic real normal();
        real radius;
        real angle;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare_normal;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare_normal = radius * $sin(angle);
        spare_ready = 1'b1;
        return radius * $cos(angle);
    endfunction

    // Starts the noise afresh, the flicker states drawn from their stationary spread
    function automatic void reseed(longint unsigned seed);
        longint unsigned state = seed;
        for (int index = 0; index < 4; index++) begin
            state = state + 64'h9E3779B97F4A7C15;
            rng[index] = mix64(state);
        end
        spare_ready = 1'b0;
        if (params_loaded && noise_on)
            for (int pole = 0; pole < FLICKER_POLES; pole++) flicker_state[pole] = flicker_sigma[pole] * normal();
    endfunction

    // Input noise, one half-cycle step
    function automatic real white_draw();
        return white_sigma * normal();
    endfunction

    function automatic real flicker_step();
        real total = 0.0;
        for (int pole = 0; pole < FLICKER_POLES; pole++) begin
            flicker_state[pole] = flicker_a[pole] * flicker_state[pole] + flicker_innovation[pole] * normal();
            total += flicker_state[pole];
        end
        return total;
    endfunction

    function automatic real input_v();
        real v = cell_v[selected] + offset_v + die_offset_v;
        if (noise_on) v += white_draw() + flicker_step();
        return v;
    endfunction

    function automatic int selected_cell();
        int count = 0;
        int index = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            if (sel[bit_index] === 1'b1) begin
                count++;
                index = bit_index;
            end
        end
        if (count != 1 || ^sel === 1'bx) $fatal(1, "keyread_analog: sel is %b during a conversion, not one-hot", sel);
        return index;
    endfunction

    // Loop, once a cycle
    always @(posedge clk) begin
        if (int_rst !== 1'b0) begin
            // Integrators held in reset, comparators see zero and the DAC is off
            y1 = 0.0;
            state2 = 0.0;
            sample = 0.0;
            y2 = 0.0;
            q = 0;
            if (noise_on) begin
                void'(flicker_step());
                void'(flicker_step());
            end
        end else begin
            if (!params_loaded) $fatal(1, "keyread_analog: conversion started before the parameters were loaded");
            selected = selected_cell();

            // Second half of the last cycle: Gm, then phi2 moves the sample into int2.
            // After the release every state is zero, so this is the half cycle since the release.
            y1 = leak_half * y1 + k_half * input_v();
            state2 = state2 + cs_ratio * sample;

            // Comparators
            y2 = state2 + cff_ratio * y1;
            q = y2 > vq_up_v ? 1 : (y2 < vq_dn_v ? -1 : 0);

            // First half of this cycle: Gm and the DAC window, then int2 samples y1 at the falling edge
            y1 = leak_half * y1 + k_half * input_v() - q * k_dac;
            sample = y1;
        end
        q_up <= q > 0;
        q_dn <= q < 0;
    end

endmodule
