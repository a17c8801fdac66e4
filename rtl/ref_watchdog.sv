`timescale 1ns/1ps

module ref_watchdog (
    input  logic tap,
    input  logic rst_n,
    input  logic ref_toggle,
    input  logic ack_toggle,
    output logic lost,
    output logic lost_toggle
);

    // 16 tap edges with no reference edge: over two reference cycles at the fastest band
    localparam int LIMIT = 16;

    logic       ref_sync;
    logic       ref_seen;
    logic       armed;
    logic       ack_sync;
    logic [4:0] count;
    logic       silent;

    sync_bits sync_ref (.clk(tap), .rst_n(rst_n), .d(ref_toggle), .q(ref_sync));
    sync_bits sync_ack (.clk(tap), .rst_n(rst_n), .d(ack_toggle), .q(ack_sync));

    assign silent = count == LIMIT;

    always_ff @(posedge tap or negedge rst_n)
        if (!rst_n) begin
            ref_seen    <= 1'b0;
            armed       <= 1'b0;
            count       <= '0;
            lost        <= 1'b0;
            lost_toggle <= 1'b0;
        end else begin
            ref_seen <= ref_sync;

            // armed by the first reference edge, because the reference domain leaves reset later
            if (ref_sync != ref_seen) begin
                armed <= 1'b1;
                count <= '0;
            end else if (armed && !silent) begin
                count <= count + 1'b1;
            end

            // lost holds until the reference domain has taken the event, so that the lock
            // flag, still set there, never shows between the return and the new search
            if (silent && !lost) begin
                lost        <= 1'b1;
                lost_toggle <= ~lost_toggle;
            end else if (lost && !silent && ack_sync == lost_toggle) begin
                lost <= 1'b0;
            end
        end

endmodule
