`timescale 1ns/1ps

module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       nsel,
    input  logic       force_band,
    input  logic [2:0] force_value,
    input  logic [4:0] delta,
    output logic [2:0] band,
    output logic       busy,
    output logic       done,
    output logic       ok
);

    // A trial counts the tap edges from 2 to 18 reference cycles after its band is set.
    // The sampler delivers them two edges late, so they are summed at ticks 4 to 19.
    localparam int FIRST = 4;
    localparam int LAST  = 19;

    logic [4:0] tick;
    logic [1:0] step;
    logic       forced;
    logic [2:0] result;
    logic [8:0] sum;
    logic [8:0] count;
    logic [8:0] kept_count;
    logic [8:0] last_count;
    logic [6:0] goal;
    logic [3:0] reach;

    assign goal  = nsel ? 7'd64 : 7'd48;
    assign reach = nsel ? 4'd8 : 4'd6;
    assign count = sum + delta;

    function automatic logic [8:0] distance(input logic [8:0] value, input logic [6:0] aim);
        return value > aim ? value - aim : aim - value;
    endfunction

    // binary search, then the neighbour above the result (band 0 when nothing was kept)
    logic       keep;
    logic [2:0] kept;
    logic [8:0] kept_value;
    logic [2:0] lower_band;
    logic [8:0] lower_value;
    logic [8:0] upper_value;
    logic [2:0] chosen;
    logic [8:0] chosen_value;

    always_comb begin
        keep       = count <= goal;
        kept       = keep ? band : result;
        kept_value = keep ? count : kept_count;

        if (result == 3'd0) begin
            lower_band  = 3'd0;
            lower_value = count;
            upper_value = last_count;
        end else begin
            lower_band  = result;
            lower_value = kept_count;
            upper_value = count;
        end
        if (distance(lower_value, goal) <= distance(upper_value, goal)) begin
            chosen       = lower_band;
            chosen_value = lower_value;
        end else begin
            chosen       = lower_band + 3'd1;
            chosen_value = upper_value;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            band       <= 3'd0;
            busy       <= 1'b0;
            done       <= 1'b0;
            ok         <= 1'b0;
            tick       <= '0;
            step       <= '0;
            forced     <= 1'b0;
            result     <= '0;
            sum        <= '0;
            kept_count <= '0;
            last_count <= '0;
        end else begin
            done <= 1'b0;

            if (start) begin
                band   <= force_band ? force_value : 3'd4;
                forced <= force_band;
                busy   <= 1'b1;
                ok     <= 1'b0;
                step   <= '0;
                result <= '0;
                tick   <= '0;
                sum    <= '0;
            end else if (busy) begin
                tick <= tick + 1'b1;
                if (tick >= FIRST && tick < LAST)
                    sum <= count;

                if (tick == LAST) begin
                    tick <= '0;
                    sum  <= '0;
                    step <= step + 1'b1;

                    if (forced) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        ok   <= 1'b1;
                    end else if (step != 2'd3) begin
                        result     <= kept;
                        kept_count <= kept_value;
                        last_count <= count;
                        case (step)
                            2'd0:    band <= kept | 3'b010;
                            2'd1:    band <= kept | 3'b001;
                            default: band <= (kept == 3'd0 || kept == 3'd7) ? kept : kept + 3'd1;
                        endcase

                        // band 7 has no neighbour above, so its own count decides
                        if (step == 2'd2 && kept == 3'd7) begin
                            busy <= 1'b0;
                            done <= 1'b1;
                            ok   <= distance(kept_value, goal) <= reach;
                        end
                    end else begin
                        band <= chosen;
                        busy <= 1'b0;
                        done <= 1'b1;
                        ok   <= distance(chosen_value, goal) <= reach;
                    end
                end
            end
        end

endmodule
