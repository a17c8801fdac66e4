`timescale 1ns/1ps

module tap_sampler #(
    parameter int WIDTH = 5
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] delta
);

    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] previous;

    sync_bits #(.WIDTH(WIDTH)) sync_gray (.clk(clk), .rst_n(rst_n), .d(gray), .q(gray_sync));

    always_comb begin
        binary[WIDTH-1] = gray_sync[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray_sync[i];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            previous <= '0;
        else
            previous <= binary;

    // tap edges in the reference cycle that ended two edges ago; wraps modulo 2**WIDTH
    assign delta = binary - previous;

endmodule
