// Parameter file of the loop model, and the text helpers that the testbenches share.
// Included inside keyread_analog, so it sets the module's own parameters.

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
    string names [15] = '{"period_s", "gm_s", "cint_f", "dc_gain", "idac_a", "window_s", "cs_ratio",
                          "cff_ratio", "vq_up_v", "vq_dn_v", "offset_v", "noise_white_v", "flicker_corner_hz",
                          "y1_limit_v", "idac_up_excess_a"};
    bit [14:0] seen = '0;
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
        for (int index = 0; index < 15; index++) if (names[index] == name) found = index;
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
            12: flicker_corner_hz = value;
            13: y1_limit_v = value;
            default: idac_up_excess_a = value;
        endcase
    end
    $fclose(file);

    for (int index = 0; index < 15; index++) begin
        if (!seen[index]) begin
            params_error = $sformatf("%s: parameter '%s' is missing", path, names[index]);
            return;
        end
    end
    if (period_s <= 0.0 || gm_s <= 0.0 || cint_f <= 0.0 || dc_gain <= 0.0 || y1_limit_v <= 0.0 || noise_white_v < 0.0 || flicker_corner_hz < 0.0) begin
        params_error = $sformatf("%s: period_s, gm_s, cint_f, dc_gain and y1_limit_v must be positive, the noise figures not negative", path);
        return;
    end

    derive();
    params_loaded = 1'b1;
    params_error = "";
    ok = 1'b1;
endtask
