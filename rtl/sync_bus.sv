`timescale 1ns/1ps

module sync_bus #(
    parameter int               WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic             load,
    input  logic [WIDTH-1:0] source_data,
    output logic             busy,
    input  logic             target_clk,
    input  logic             target_rst_n,
    output logic [WIDTH-1:0] target_data,
    output logic             taken
);

    // The held word is loaded with a toggle of request and stays still until the toggle has
    // come back as acknowledge, so the target samples a word that is not moving.
    logic [WIDTH-1:0] held;
    logic             request;
    logic             request_sync;
    logic             acknowledge;
    logic             acknowledge_sync;

    sync_bits sync_request (.clk(target_clk), .rst_n(target_rst_n), .d(request), .q(request_sync));
    sync_bits sync_acknowledge (.clk(source_clk), .rst_n(source_rst_n), .d(acknowledge),
                                .q(acknowledge_sync));

    assign busy = request != acknowledge_sync;

    always_ff @(posedge source_clk or negedge source_rst_n)
        if (!source_rst_n) begin
            held    <= RESET;
            request <= 1'b0;
        end else if (load && !busy) begin
            held    <= source_data;
            request <= ~request;
        end

    always_ff @(posedge target_clk or negedge target_rst_n)
        if (!target_rst_n) begin
            target_data <= RESET;
            acknowledge <= 1'b0;
            taken       <= 1'b0;
        end else begin
            taken <= request_sync != acknowledge;
            if (request_sync != acknowledge) begin
                target_data <= held;
                acknowledge <= request_sync;
            end
        end

endmodule
