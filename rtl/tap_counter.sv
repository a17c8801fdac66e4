`timescale 1ns/1ps

module tap_counter #(
    parameter int WIDTH = 5
) (
    input  logic             tap,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next;

    assign next = count + 1'b1;

    // gray is a flop of its own, so exactly one bit changes on each tap edge
    always_ff @(posedge tap or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= next ^ (next >> 1);
        end

endmodule
