`timescale 1ns/1ps

module fb_divider (
    input  logic clk,
    input  logic rst_n,
    input  logic nsel,
    output logic tc
);

    logic [1:0] count;
    logic       wrap;

    // A count at or past the last one wraps, so every state leads into the cycle.
    // nsel is taken without a synchroniser because it is static in use, and a
    // change caught by only one flop costs one odd division at most.
    assign wrap = count >= {1'b1, nsel};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count <= 2'd0;
            tc    <= 1'b0;
        end else begin
            count <= wrap ? 2'd0 : count + 2'd1;
            tc    <= wrap;
        end

endmodule
