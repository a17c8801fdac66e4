`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       ref_lost,
    input  logic       search_done,
    input  logic       search_ok,
    input  logic       found,
    input  logic       settled,
    input  logic       lost,
    output logic [2:0] state,
    output logic       search_start,
    output logic       phase_clear,
    output logic       window_restart,
    output logic       acquiring,
    output logic       tracking,
    output logic       locked,
    output logic       acquire,
    output logic       cal_fail,
    output logic       bias_en,
    output logic       pre,
    output logic       acq_en,
    output logic       trk_en,
    output logic       out_en,
    output logic       lock,
    output logic       lol_toggle
);

    localparam logic [2:0] OFF     = 3'd0;
    localparam logic [2:0] BIAS    = 3'd1;
    localparam logic [2:0] SEARCH  = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] TRACK   = 3'd4;
    localparam logic [2:0] LOCKED  = 3'd5;
    localparam logic [2:0] FAIL    = 3'd6;

    localparam int BIAS_CYCLES = 16;

    logic [2:0] next;
    logic [3:0] wait_count;
    logic [7:0] timer;
    logic       retry;
    logic       failed;
    logic       lol;
    logic       running;

    assign running   = state == SEARCH || state == ACQUIRE || state == TRACK || state == LOCKED;
    assign acquiring = state == ACQUIRE;
    assign tracking  = state == TRACK;
    assign locked    = state == LOCKED;
    assign acquire   = state == SEARCH || state == ACQUIRE || state == TRACK;
    assign cal_fail  = state == FAIL;

    always_comb begin
        next         = state;
        search_start = 1'b0;
        failed       = 1'b0;
        lol          = 1'b0;

        case (state)
            OFF:
                next = BIAS;
            BIAS:
                if (wait_count == BIAS_CYCLES - 1) begin
                    next         = SEARCH;
                    search_start = 1'b1;
                end
            SEARCH:
                if (search_done) begin
                    if (search_ok)
                        next = ACQUIRE;
                    else
                        failed = 1'b1;
                end
            ACQUIRE:
                if (found)
                    next = TRACK;
                else if (&timer)
                    failed = 1'b1;
            TRACK:
                if (settled)
                    next = LOCKED;
                else if (&timer)
                    failed = 1'b1;
            LOCKED:
                if (lost) begin
                    next         = SEARCH;
                    search_start = 1'b1;
                    lol          = 1'b1;
                end
            default:
                next = FAIL;
        endcase

        // a first failure searches again, a second one gives up with the pumps off
        if (failed) begin
            next         = retry ? FAIL : SEARCH;
            search_start = !retry;
        end

        // a trial count or a lock taken across a stopped reference means nothing
        if ((restart && (running || state == FAIL)) || (ref_lost && running)) begin
            next         = SEARCH;
            search_start = 1'b1;
            lol          = lol || (ref_lost && state == LOCKED);
        end

        if (!enable) begin
            next         = OFF;
            search_start = 1'b0;
            lol          = 1'b0;
        end
    end

    assign phase_clear    = next != state || search_start;
    assign window_restart = (next == TRACK && state != TRACK) || restart;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= OFF;
            wait_count <= '0;
            timer      <= '0;
            retry      <= 1'b0;
            bias_en    <= 1'b0;
            out_en     <= 1'b0;
            lock       <= 1'b0;
            lol_toggle <= 1'b0;
        end else begin
            state      <= next;
            wait_count <= state == BIAS ? wait_count + 1'b1 : '0;
            timer      <= (next == state && (next == ACQUIRE || next == TRACK)) ? timer + 1'b1 : '0;
            bias_en    <= next != OFF;
            out_en     <= next == LOCKED;
            lock       <= next == LOCKED;
            lol_toggle <= lol_toggle ^ lol;

            if (next == LOCKED || next == OFF || restart)
                retry <= 1'b0;
            else if (failed)
                retry <= 1'b1;
        end

    // pump enables and precharge change on the falling edge, where no pump pulse is active
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            pre    <= 1'b0;
            acq_en <= 1'b0;
            trk_en <= 1'b0;
        end else begin
            pre    <= state == SEARCH || state == FAIL;
            acq_en <= state == ACQUIRE;
            trk_en <= state == TRACK || state == LOCKED;
        end

endmodule
