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
    real idac_up_excess_a;
    real window_s;
    real cs_ratio;
    real cff_ratio;
    real vq_up_v;
    real vq_dn_v;
    real offset_v;
    real noise_white_v;
    real flicker_corner_hz;
    real y1_limit_v;
    bit params_loaded = 1'b0;
    string params_error = "";

    // Set by the testbench
    real cell_v [16];
    real die_offset_v = 0.0;
    bit noise_on = 1'b0;

    // Half-cycle coefficients
    real k_half;
    real leak_half;
    real k_dac_up;
    real k_dac_down;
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

    // Noise state
    real flicker_state [FLICKER_POLES];

    `include "parameters.svh"
    `include "random.svh"

    initial begin
        q_up = 1'b0;
        q_dn = 1'b0;
        for (int index = 0; index < 16; index++) cell_v[index] = 0.0;
        for (int pole = 0; pole < FLICKER_POLES; pole++) flicker_state[pole] = 0.0;
        reseed(64'd1);
    end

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
        // The DAC moves idac_a at -1, and idac_up_excess_a more than that at +1
        k_dac_up = (idac_a + idac_up_excess_a) * window_s / cint_f;
        k_dac_down = idac_a * window_s / cint_f;

        // A one-sided density S averaged over T/2 has a variance of S/T
        white_sigma = noise_white_v / $sqrt(period_s);
        for (int pole = 0; pole < FLICKER_POLES; pole++) begin
            corner_hz = 10.0 ** (pole / 2.0);
            flicker_a[pole] = $exp(-2.0 * PI * corner_hz * period_s / 2.0);
            flicker_sigma[pole] = $sqrt(flicker_coefficient * $ln(ratio));
            flicker_innovation[pole] = $sqrt(1.0 - flicker_a[pole] * flicker_a[pole]) * flicker_sigma[pole];
        end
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

    // int1's output stage limits y1, and Cint then holds no more charge
    function automatic real clipped(real value);
        if (value > y1_limit_v) return y1_limit_v;
        if (value < -y1_limit_v) return -y1_limit_v;
        return value;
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
            y1 = clipped(leak_half * y1 + k_half * input_v());
            state2 = state2 + cs_ratio * sample;

            // Comparators
            y2 = state2 + cff_ratio * y1;
            q = y2 > vq_up_v ? 1 : (y2 < vq_dn_v ? -1 : 0);

            // First half of this cycle: Gm and the DAC window, then int2 samples y1 at the falling edge
            y1 = clipped(leak_half * y1 + k_half * input_v() - q * (q > 0 ? k_dac_up : k_dac_down));
            sample = y1;
        end
        q_up <= q > 0;
        q_dn <= q < 0;
    end

endmodule
