`timescale 1ns/1ps

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_out
);

    logic meta;

    // asserted at once, released on the second clock edge after rst_n rises
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta      <= 1'b0;
            rst_n_out <= 1'b0;
        end else begin
            meta      <= 1'b1;
            rst_n_out <= meta;
        end

endmodule
