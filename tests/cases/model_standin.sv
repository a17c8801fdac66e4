`timescale 1ns/1ps

// Small logic with pll_logic's ports that tests the model's cocotb link on its own: a fixed band,
// precharge, CP_h until 64 cycles in the window, CP_l, then the lock flag after 64 more.
module link_standin #(
    parameter logic [2:0] BAND = 3'd3,
    parameter logic       NSEL = 1'b1
) (
    input  logic        ref_clk,
    input  logic        tap,
    input  logic        rst_n,
    input  logic        phase_err,
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        lock,
    output logic        bias_en,
    output logic        pre,
    output logic        trk_en,
    output logic        acq_en,
    output logic        nsel,
    output logic [2:0]  band,
    output logic        out_en,
    output logic        fb_tc
);

    logic [1:0] count;
    logic [6:0] cycles;
    logic [1:0] state;

    assign prdata = '0;
    assign pready = 1'b1;
    assign nsel   = NSEL;
    assign band   = BAND;
    assign out_en = lock;
    assign bias_en = rst_n;

    // feedback divider
    always_ff @(posedge tap or negedge rst_n)
        if (!rst_n) begin
            count <= 2'd0;
            fb_tc <= 1'b0;
        end else begin
            count <= (count >= {1'b1, nsel}) ? 2'd0 : count + 2'd1;
            fb_tc <= count >= {1'b1, nsel};
        end

    // precharge, acquire, track, locked
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state  <= 2'd0;
            cycles <= '0;
            pre    <= 1'b0;
            acq_en <= 1'b0;
            trk_en <= 1'b0;
            lock   <= 1'b0;
        end else begin
            cycles <= (phase_err && state != 2'd0) ? '0 : cycles + 7'd1;
            case (state)
                2'd0: begin
                    pre <= 1'b1;
                    if (cycles == 7'd16) begin
                        state  <= 2'd1;
                        pre    <= 1'b0;
                        acq_en <= 1'b1;
                        cycles <= '0;
                    end
                end
                2'd1: if (cycles == 7'd64) begin
                    state  <= 2'd2;
                    acq_en <= 1'b0;
                    trk_en <= 1'b1;
                    cycles <= '0;
                end
                2'd2: if (cycles == 7'd64) begin
                    state <= 2'd3;
                    lock  <= 1'b1;
                end
                default: ;
            endcase
        end

endmodule
