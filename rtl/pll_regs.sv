`timescale 1ns/1ps

module pll_regs (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,

    input  logic        ref_clk,
    input  logic        ref_rst_n,
    output logic        enable,
    output logic        nsel,
    output logic        restart,
    output logic        force_band,
    output logic [2:0]  force_value,
    output logic [3:0]  tolerance,
    input  logic        lock,
    input  logic        acquire,
    input  logic        cal_fail,
    input  logic        freq_err,
    input  logic        phase_err,
    input  logic [2:0]  state,
    input  logic [2:0]  band,
    input  logic [9:0]  count,
    input  logic [9:0]  expected,
    input  logic        lol_toggle,
    input  logic        ref_lost
);

    localparam logic [3:0] CTRL      = 4'h0;
    localparam logic [3:0] STATUS    = 4'h4;
    localparam logic [3:0] MONITOR   = 4'h8;
    localparam logic [3:0] TOLERANCE = 4'hc;

    // CTRL and TOLERANCE, pclk side
    logic       ctrl_enable;
    logic       ctrl_nsel;
    logic       ctrl_force;
    logic [2:0] ctrl_value;
    logic [3:0] ctrl_tolerance;
    logic       restart_pending;
    logic       pending;
    logic       busy;
    logic       sent;
    logic       write;
    logic       write_ctrl;
    logic       write_config;

    localparam logic [10:0] CONFIG_RESET = {4'd2, 3'd0, 1'b0, 1'b0, 1'b1, 1'b1};

    logic [10:0] config_word;
    logic [10:0] config_ref;
    logic        config_taken;

    assign write        = psel && penable && pwrite;
    assign write_ctrl   = write && paddr == CTRL;
    assign write_config = write_ctrl || (write && paddr == TOLERANCE);
    assign sent         = pending && !busy;
    assign config_word  = {ctrl_tolerance, ctrl_value, ctrl_force, restart_pending, ctrl_nsel, ctrl_enable};

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            ctrl_enable     <= 1'b1;
            ctrl_nsel       <= 1'b1;
            ctrl_force      <= 1'b0;
            ctrl_value      <= 3'd0;
            ctrl_tolerance  <= 4'd2;
            restart_pending <= 1'b0;
            pending         <= 1'b1;
        end else begin
            if (write_ctrl) begin
                ctrl_enable <= pwdata[0];
                ctrl_nsel   <= pwdata[1];
                ctrl_force  <= pwdata[3];
                ctrl_value  <= pwdata[6:4];
            end
            if (write && paddr == TOLERANCE)
                ctrl_tolerance <= pwdata[3:0];
            restart_pending <= (restart_pending && !sent) || (write_ctrl && pwdata[2]);
            pending         <= (pending && !sent) || write_config;
        end

    sync_bus #(.WIDTH(11), .RESET(CONFIG_RESET)) config_crossing (
        .source_clk(pclk), .source_rst_n(presetn), .load(pending), .source_data(config_word),
        .busy(busy), .target_clk(ref_clk), .target_rst_n(ref_rst_n), .target_data(config_ref),
        .taken(config_taken));

    assign enable      = config_ref[0];
    assign nsel        = config_ref[1];
    assign restart     = config_taken && config_ref[2];
    assign force_band  = config_ref[3];
    assign force_value = config_ref[6:4];
    assign tolerance   = config_ref[10:7];

    // STATUS and MONITOR, sent from the reference domain whenever the last word has been taken
    logic [30:0] status_word;
    logic [30:0] status;
    logic        status_busy;
    logic        status_taken;

    assign status_word = {expected, count, band, state, phase_err, freq_err, cal_fail, acquire, lock};

    sync_bus #(.WIDTH(31)) status_crossing (
        .source_clk(ref_clk), .source_rst_n(ref_rst_n), .load(1'b1), .source_data(status_word),
        .busy(status_busy), .target_clk(pclk), .target_rst_n(presetn), .target_data(status),
        .taken(status_taken));

    // lol, sticky, set by the reference domain or by a stopped reference while locked
    logic lol;
    logic lol_sync;
    logic lol_seen;
    logic lost_sync;
    logic lost_seen;
    logic lock_shown;

    sync_bits sync_lol (.clk(pclk), .rst_n(presetn), .d(lol_toggle), .q(lol_sync));
    sync_bits sync_lost (.clk(pclk), .rst_n(presetn), .d(ref_lost), .q(lost_sync));

    assign lock_shown = status[0] && !lost_sync;

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            lol       <= 1'b0;
            lol_seen  <= 1'b0;
            lost_seen <= 1'b0;
        end else begin
            lol_seen  <= lol_sync;
            lost_seen <= lost_sync;
            if ((lol_sync != lol_seen) || (lost_sync && !lost_seen && status[0]))
                lol <= 1'b1;
            else if (write && paddr == STATUS && pwdata[5])
                lol <= 1'b0;
        end

    // read
    assign pready = 1'b1;

    always_comb begin
        prdata = '0;
        if (psel && !pwrite)
            case (paddr)
                CTRL:      prdata = {25'd0, ctrl_value, ctrl_force, 1'b0, ctrl_nsel, ctrl_enable};
                STATUS:    prdata = {17'd0, status[10:8], 1'b0, status[7:5], 2'd0, lol,
                                     status[4:1], lock_shown};
                MONITOR:   prdata = {6'd0, status[30:21], 6'd0, status[20:11]};
                TOLERANCE: prdata = {28'd0, ctrl_tolerance};
                default:   prdata = '0;
            endcase
    end

endmodule
