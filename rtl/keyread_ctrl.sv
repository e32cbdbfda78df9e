// Key readout sequencer and decision logic.
// A readout selects each of the 16 bridge cells in turn, holds the integrators in reset for eight
// cycles while the bridge and the common-mode loops settle, then releases them and accumulates the
// quantizer output twice. The cell's bit is 1 when the second accumulator reaches +384 and 0 when it
// reaches -384; a cell that reaches neither within 511 counted cycles is marked undecided.

`timescale 1ns / 1ps

module keyread_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        q_up,
    input  logic        q_dn,
    output logic [15:0] key,
    output logic [15:0] undecided,
    output logic        done,
    output logic        busy,
    output logic [15:0] sel,
    output logic        int_rst
);

    localparam logic [3:0] SETTLE_LAST = 4'd7;
    localparam logic [8:0] LIMIT_LAST = 9'd510;
    localparam logic signed [11:0] THRESHOLD = 12'sd384;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        CONVERT
    } state_t;

    state_t state;
    logic [3:0] cell_index;
    logic [3:0] settle_count;
    logic [8:0] cycle_count;
    logic signed [9:0] first_sum;
    logic signed [11:0] second_sum;

    logic [1:0] reset_sync;
    logic sync_rst_n;
    logic [2:0] start_sync;
    logic start_edge;

    logic signed [1:0] q;
    logic signed [9:0] first_next;
    logic signed [11:0] second_next;

    // Reset release
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign sync_rst_n = reset_sync[1];

    // start may come from the host's own clock, so it is synchronised and only its rising edge acts.
    // The flops clear in reset, so a start that rises just after the release is not lost.
    always_ff @(negedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) start_sync <= 3'b000;
        else start_sync <= {start_sync[1:0], start};
    end
    assign start_edge = start_sync[1] & ~start_sync[2];

    // Quantizer level
    always_comb begin
        case ({q_up, q_dn})
            2'b10: q = 2'sd1;
            2'b01: q = -2'sd1;
            default: q = 2'sd0;
        endcase
    end

    assign first_next = first_sum + 10'(q);
    assign second_next = second_sum + 12'(first_next);

    // Sequencer
    always_ff @(negedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            state <= IDLE;
            cell_index <= '0;
            settle_count <= '0;
            cycle_count <= '0;
            first_sum <= '0;
            second_sum <= '0;
            key <= '0;
            undecided <= '0;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_edge) begin
                        state <= SETTLE;
                        cell_index <= '0;
                        settle_count <= '0;
                        key <= '0;
                        undecided <= '0;
                        done <= 1'b0;
                    end
                end

                SETTLE: begin
                    first_sum <= '0;
                    second_sum <= '0;
                    cycle_count <= '0;
                    if (settle_count == SETTLE_LAST) state <= CONVERT;
                    settle_count <= settle_count + 4'd1;
                end

                CONVERT: begin
                    first_sum <= first_next;
                    second_sum <= second_next;
                    cycle_count <= cycle_count + 9'd1;
                    if (second_next >= THRESHOLD || second_next <= -THRESHOLD || cycle_count == LIMIT_LAST) begin
                        key[cell_index] <= second_next >= THRESHOLD;
                        undecided[cell_index] <= second_next < THRESHOLD && second_next > -THRESHOLD;
                        settle_count <= '0;
                        if (cell_index == 4'd15) begin
                            state <= IDLE;
                            cell_index <= '0;
                            done <= 1'b1;
                        end else begin
                            state <= SETTLE;
                            cell_index <= cell_index + 4'd1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Outputs to the analog side
    assign busy = state != IDLE;
    assign int_rst = state != CONVERT;
    always_comb begin
        sel = '0;
        sel[cell_index] = 1'b1;
    end

endmodule
