`timescale 1ns/1ps

module reset_tb;

    logic        ref_clk = 1'b0;
    logic        tap = 1'b0;
    logic        pclk = 1'b0;
    logic        rst_n = 1'b0;
    logic        presetn = 1'b0;
    logic        phase_err = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [3:0]  paddr = '0;
    logic [31:0] pwdata = '0;

    logic [31:0] prdata;
    logic        pready;
    logic        lock;
    logic        bias_en;
    logic        pre;
    logic        trk_en;
    logic        acq_en;
    logic        nsel;
    logic [2:0]  band;
    logic        out_en;
    logic        fb_tc;

    pll_logic dut (.*);

    always #16 ref_clk = ~ref_clk;
    always #4.013 tap = ~tap;
    always #5 pclk = ~pclk;

    // bits of each output found unknown at any check
    logic [31:0] unknown [11];
    int          checks = 0;

    initial
        foreach (unknown[i])
            unknown[i] = '0;

    task automatic look(input int index, input string name, input logic [31:0] value,
                        input int width, input string when);
        for (int i = 0; i < width; i++)
            if (value[i] === 1'bx || value[i] === 1'bz) begin
                if (!unknown[index][i])
                    $display("unknown: %s[%0d] %s", name, i, when);
                unknown[index][i] = 1'b1;
            end
    endtask

    task automatic check(input string when);
        look(0, "prdata", prdata, 32, when);
        look(1, "pready", pready, 1, when);
        look(2, "lock", lock, 1, when);
        look(3, "bias_en", bias_en, 1, when);
        look(4, "pre", pre, 1, when);
        look(5, "trk_en", trk_en, 1, when);
        look(6, "acq_en", acq_en, 1, when);
        look(7, "nsel", nsel, 1, when);
        look(8, "band", band, 3, when);
        look(9, "out_en", out_en, 1, when);
        look(10, "fb_tc", fb_tc, 1, when);
        checks++;
    endtask

    function automatic int total();
        int count = 0;
        foreach (unknown[i])
            count += $countones(unknown[i]);
        return count;
    endfunction

    task automatic read(input logic [3:0] address);
        @(posedge pclk);
        psel  <= 1'b1;
        paddr <= address;
        @(posedge pclk);
        penable <= 1'b1;
        @(negedge pclk);
        check($sformatf("in a read of 0x%0h", address));
        @(posedge pclk);
        psel    <= 1'b0;
        penable <= 1'b0;
    endtask

    initial begin
        // in reset, every clock running
        repeat (4) @(posedge ref_clk);
        #3 check("in reset");

        @(negedge ref_clk);
        rst_n   = 1'b1;
        presetn = 1'b1;
        #1 check("at the release");
        repeat (3) @(posedge ref_clk);
        #1 check("three reference cycles after the release");

        for (int address = 0; address < 16; address += 4)
            read(address[3:0]);

        // on through the bias wait and into the search
        repeat (40) begin
            @(posedge ref_clk);
            #1 check("after the release");
            @(negedge ref_clk);
            #1 check("after the release");
        end
        for (int address = 0; address < 16; address += 4)
            read(address[3:0]);

        $display("checks = %0d", checks);
        $display("reset_unknown_outputs = %0d", total());
        $finish;
    end

endmodule
