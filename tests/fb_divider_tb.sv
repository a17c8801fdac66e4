`timescale 1ns/1ps

module fb_divider_tb;

    logic clk = 1'b0;
    logic rst_n;
    logic nsel = 1'b1;
    logic tc;
    logic watch = 1'b0;
    int failures = 0;

    fb_divider dut (.clk(clk), .rst_n(rst_n), .nsel(nsel), .tc(tc));

    always #4 clk = ~clk;

    function automatic int ratio_of(input logic select);
        return select ? 4 : 3;
    endfunction

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, message);
        end
    endtask

    // tc is sampled at the falling edge, half a cycle after it changes
    always @(negedge clk)
        if (watch)
            check(!$isunknown(tc), "tc is unknown");

    // the first tc within limit cycles, or at exactly limit when exact is set,
    // then exactly one high cycle in every ratio
    task automatic expect_division(input int ratio, input int limit, input bit exact,
                                   input int divisions, input string label);
        int cycles = 0;
        do begin
            @(negedge clk);
            cycles++;
        end while (tc !== 1'b1 && cycles < limit);
        check(tc === 1'b1, $sformatf("%s: no tc within %0d cycles", label, limit));
        if (exact)
            check(cycles == limit, $sformatf("%s: first tc after %0d cycles, not %0d",
                                             label, cycles, limit));

        repeat (divisions) begin
            for (int cycle = 1; cycle < ratio; cycle++) begin
                @(negedge clk);
                check(tc === 1'b0, $sformatf("%s: tc high %0d cycles after the last", label, cycle));
            end
            @(negedge clk);
            check(tc === 1'b1, $sformatf("%s: no tc %0d cycles after the last", label, ratio));
        end
    endtask

    task automatic reset_and_release(input logic select);
        @(negedge clk);
        nsel = select;
        rst_n = 1'b0;
        #1 check(tc === 1'b0, "tc not low in reset");
        repeat (2) @(negedge clk);
        check(tc === 1'b0, "tc not low in reset");
        rst_n = 1'b1;
    endtask

    initial begin
        // reset from power-up, with every register unknown
        #1 rst_n = 1'b0;
        #1 check(tc === 1'b0, "tc not low in reset from power-up");
        watch = 1'b1;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        expect_division(4, 4, 1'b1, 20, "divide by 4 from power-up");

        // both ratios from reset
        for (int select = 0; select < 2; select++) begin
            reset_and_release(select[0]);
            expect_division(ratio_of(select[0]), ratio_of(select[0]), 1'b1, 20,
                            $sformatf("divide by %0d from reset", ratio_of(select[0])));
        end

        // a change of nsel at every cycle of a division, both ways
        for (int select = 0; select < 2; select++)
            for (int phase = 0; phase < ratio_of(select[0]); phase++) begin
                reset_and_release(select[0]);
                expect_division(ratio_of(select[0]), ratio_of(select[0]), 1'b1, 2, "before the change");
                repeat (phase) @(negedge clk);
                nsel = ~select[0];
                expect_division(ratio_of(~select[0]), 4, 1'b0, 10,
                                $sformatf("nsel to %0d at phase %0d", !select[0], phase));
            end

`ifndef GATE_LEVEL
        // every register state, with and without reset
        for (int select = 0; select < 2; select++)
            for (int state = 0; state < 8; state++) begin
                @(negedge clk);
                nsel = select[0];
                dut.count = state[1:0];
                dut.tc = state[2];
                expect_division(ratio_of(select[0]), ratio_of(select[0]), 1'b0, 10,
                                $sformatf("from count %0d tc %0d, nsel %0d",
                                          state[1:0], state[2], select));

                @(negedge clk);
                dut.count = state[1:0];
                dut.tc = state[2];
                reset_and_release(select[0]);
                expect_division(ratio_of(select[0]), ratio_of(select[0]), 1'b1, 4,
                                $sformatf("reset from count %0d tc %0d, nsel %0d",
                                          state[1:0], state[2], select));
            end
`endif

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
