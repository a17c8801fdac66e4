`timescale 1ns/1ps

module pll_logic (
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

    // resets, one per clock domain
    logic ref_rst_n;
    logic tap_rst_n;
    logic bus_rst_n;

    reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_out(ref_rst_n));
    reset_sync tap_reset (.clk(tap), .rst_n(rst_n), .rst_n_out(tap_rst_n));
    reset_sync bus_reset (.clk(pclk), .rst_n(rst_n && presetn), .rst_n_out(bus_rst_n));

    // tap domain
    logic [4:0] gray;
    logic       ref_toggle;
    logic       ack_toggle;
    logic       ref_lost;
    logic       lost_toggle;
    logic       tap_nsel;

    tap_counter #(.WIDTH(5)) counter (.tap(tap), .rst_n(tap_rst_n), .gray(gray));

    ref_watchdog watchdog (.tap(tap), .rst_n(tap_rst_n), .ref_toggle(ref_toggle),
                           .ack_toggle(ack_toggle), .lost(ref_lost), .lost_toggle(lost_toggle));

    sync_bits sync_nsel (.clk(tap), .rst_n(tap_rst_n), .d(nsel), .q(tap_nsel));

    fb_divider divider (.clk(tap), .rst_n(tap_rst_n), .nsel(tap_nsel), .tc(fb_tc));

    // reference domain: crossings in
    logic [4:0] delta;
    logic       lost_sync;
    logic       lost_seen;
    logic       ref_lost_event;

    tap_sampler #(.WIDTH(5)) sampler (.clk(ref_clk), .rst_n(ref_rst_n), .gray(gray), .delta(delta));

    sync_bits sync_lost (.clk(ref_clk), .rst_n(ref_rst_n), .d(lost_toggle), .q(lost_sync));

    assign ref_lost_event = lost_sync != lost_seen;
    assign ack_toggle     = lost_seen;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            ref_toggle <= 1'b0;
            lost_seen  <= 1'b0;
        end else begin
            ref_toggle <= ~ref_toggle;
            lost_seen  <= lost_sync;
        end

    // configuration; a change of N restarts the sequence
    logic       enable;
    logic       config_nsel;
    logic       restart_write;
    logic       force_band;
    logic [2:0] force_value;
    logic [3:0] tolerance;
    logic       restart;

    assign restart = restart_write || config_nsel != nsel;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            nsel <= 1'b1;
        else
            nsel <= config_nsel;

    // reference domain: sequence, search, monitor, lock
    logic [2:0] state;
    logic       search_start;
    logic       phase_clear;
    logic       window_restart;
    logic       acquiring;
    logic       tracking;
    logic       locked;
    logic       acquire;
    logic       cal_fail;
    logic       lock_flag;
    logic       output_enable;
    logic       lol_toggle;
    logic       search_busy;
    logic       search_done;
    logic       search_ok;
    logic [9:0] count;
    logic [9:0] expected;
    logic       freq_err;
    logic       window_done;
    logic       found;
    logic       settled;
    logic       lost;
    logic       phase_flag;

    sequencer control (
        .clk(ref_clk), .rst_n(ref_rst_n), .enable(enable), .restart(restart),
        .ref_lost(ref_lost_event), .search_done(search_done), .search_ok(search_ok),
        .found(found), .settled(settled), .lost(lost), .state(state),
        .search_start(search_start), .phase_clear(phase_clear), .window_restart(window_restart),
        .acquiring(acquiring), .tracking(tracking), .locked(locked), .acquire(acquire),
        .cal_fail(cal_fail), .bias_en(bias_en), .pre(pre), .acq_en(acq_en), .trk_en(trk_en),
        .out_en(output_enable), .lock(lock_flag), .lol_toggle(lol_toggle));

    band_search search (
        .clk(ref_clk), .rst_n(ref_rst_n), .start(search_start), .nsel(nsel),
        .force_band(force_band), .force_value(force_value), .delta(delta), .band(band),
        .busy(search_busy), .done(search_done), .ok(search_ok));

    freq_monitor monitor (
        .clk(ref_clk), .rst_n(ref_rst_n), .restart(window_restart), .nsel(nsel),
        .tolerance(tolerance), .delta(delta), .count(count), .expected(expected),
        .freq_err(freq_err), .done(window_done));

    lock_detect detector (
        .clk(ref_clk), .rst_n(ref_rst_n), .phase_err(phase_err), .clear(phase_clear),
        .acquiring(acquiring), .tracking(tracking), .locked(locked), .window_done(window_done),
        .freq_err(freq_err), .found(found), .settled(settled), .lost(lost),
        .phase_flag(phase_flag));

    // registers
    pll_regs registers (
        .pclk(pclk), .presetn(bus_rst_n), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .enable(enable), .nsel(config_nsel),
        .restart(restart_write), .force_band(force_band), .force_value(force_value),
        .tolerance(tolerance), .lock(lock_flag), .acquire(acquire), .cal_fail(cal_fail),
        .freq_err(freq_err), .phase_err(phase_flag), .state(state), .band(band),
        .count(count), .expected(expected), .lol_toggle(lol_toggle), .ref_lost(ref_lost));

    // A stopped reference freezes its own domain, so the tap domain closes the output and
    // drops the lock pin until the reference domain has started a new search.
    assign lock   = lock_flag && !ref_lost;
    assign out_en = output_enable && !ref_lost;

endmodule
