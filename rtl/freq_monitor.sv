`timescale 1ns/1ps

module freq_monitor (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       nsel,
    input  logic [3:0] tolerance,
    input  logic [4:0] delta,
    output logic [9:0] count,
    output logic [9:0] expected,
    output logic       freq_err,
    output logic       done
);

    logic [5:0]  tick;
    logic [10:0] sum;
    logic [10:0] total;
    logic [10:0] error;

    assign expected = nsel ? 10'd256 : 10'd192;
    assign total    = sum + delta;
    assign error    = total > expected ? total - expected : expected - total;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tick     <= '0;
            sum      <= '0;
            count    <= '0;
            freq_err <= 1'b0;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;
            if (restart) begin
                tick <= '0;
                sum  <= '0;
            end else if (tick == 6'd63) begin
                tick     <= '0;
                sum      <= '0;
                count    <= total[10] ? 10'h3ff : total[9:0];
                freq_err <= error > tolerance;
                done     <= 1'b1;
            end else begin
                tick <= tick + 1'b1;
                sum  <= total;
            end
        end

endmodule
