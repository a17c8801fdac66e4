`timescale 1ns/1ps

module lock_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic phase_err,
    input  logic clear,
    input  logic acquiring,
    input  logic tracking,
    input  logic locked,
    input  logic window_done,
    input  logic freq_err,
    output logic found,
    output logic settled,
    output logic lost,
    output logic phase_flag
);

    localparam int LOCK_CYCLES = 64;
    // a 5% supply step in 5 ns takes the phase out of the window for about 10 cycles, so loss
    // needs a run well beyond that
    localparam int LOSS_CYCLES = 32;

    logic       sampled;
    logic       seen;
    logic [6:0] inside_count;
    logic [5:0] outside_count;

    // phase_err moves just after the falling edge, so the rising edge samples it directly
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sampled <= 1'b0;
        else
            sampled <= phase_err;

    // consecutive cycles inside and outside the window
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            inside_count  <= '0;
            outside_count <= '0;
        end else if (clear) begin
            inside_count  <= '0;
            outside_count <= '0;
        end else if (sampled) begin
            inside_count  <= '0;
            outside_count <= outside_count == LOSS_CYCLES ? outside_count : outside_count + 1'b1;
        end else begin
            inside_count  <= inside_count == LOCK_CYCLES ? inside_count : inside_count + 1'b1;
            outside_count <= '0;
        end

    assign found   = acquiring && inside_count == LOCK_CYCLES;
    assign settled = tracking && window_done && inside_count == LOCK_CYCLES && !freq_err;
    assign lost    = locked && (outside_count == LOSS_CYCLES || (window_done && freq_err));

    // phase-error flag: any cycle outside the window during the last monitor window
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            seen       <= 1'b0;
            phase_flag <= 1'b0;
        end else if (window_done) begin
            seen       <= 1'b0;
            phase_flag <= seen | sampled;
        end else begin
            seen <= seen | sampled;
        end

endmodule
