`timescale 1ns/1ps

module gray_crossing (
    input  logic       tap,
    input  logic       clk,
    input  logic       rst_n,
    output logic [4:0] gray,
    output logic [4:0] delta
);

    tap_counter #(.WIDTH(5)) counter (.tap(tap), .rst_n(rst_n), .gray(gray));
    tap_sampler #(.WIDTH(5)) sampler (.clk(clk), .rst_n(rst_n), .gray(gray), .delta(delta));

endmodule
