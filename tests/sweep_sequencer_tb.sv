// Smoke testbench of the sweep sequencer against a pseudo-random comparator.

`timescale 1ns / 1ps

module sweep_sequencer_tb;

    localparam int WAKE_CYCLES = 26;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        full = 1'b0;
    logic [7:0]  decisions = 8'd12;
    logic        cmp = 1'b0;
    logic        pd;
    logic [63:0] tap;
    logic [7:0]  count;
    logic [5:0]  index;
    logic        valid;
    logic        busy;

    sweep_sequencer dut (.*);

    always #10 clk = ~clk;

    // COMPARATOR

    // Each decision is taken at the falling edge on the tap driven then, and is held
    // from 2 ns later until the next one. recent[k] keeps the decisions taken on tap k.
    logic [15:0] lfsr = 16'hace1;
    logic [63:0] recent [64];
    int          failures = 0;
    int          cycle = 0;

    function automatic int tap_number(logic [63:0] lines);
        for (int k = 0; k < 64; k++)
            if (lines[k])
                return k;
        return -1;
    endfunction

    function automatic int ones(logic [63:0] bits, int width);
        int total = 0;
        for (int k = 0; k < width; k++)
            total += bits[k];
        return total;
    endfunction

    initial
        for (int k = 0; k < 64; k++)
            recent[k] = '0;

    always @(posedge clk)
        cycle <= cycle + 1;

    int   selected;
    logic decision;

    always @(negedge clk) begin
        selected = tap_number(tap);
        decision = lfsr[0];
        lfsr <= {1'b0, lfsr[15:1]} ^ (lfsr[0] ? 16'hb400 : 16'h0000);
        if (selected >= 0)
            recent[selected] <= {recent[selected][62:0], decision};
        cmp <= #2 decision;
    end

    // CHECKS

    int  expected_decisions = 12;
    int  expected_taps = 8;
    int  stride = 8;
    int  taps_seen = 0;
    int  release_cycle = -1;
    int  sweeps_done = 0;
    int  expected_index;
    int  expected_count;
    int  expected_cycle;
    logic pd_before = 1'b1;
    logic valid_before = 1'b0;

    task automatic fail(string what);
        failures++;
        $display("FAIL at %t: %s", $realtime, what);
    endtask

    always @(negedge clk) if (rst_n) begin
        if (!$onehot0(tap))
            fail($sformatf("tap lines not one-hot: %h", tap));
        if ((tap != '0) != busy)
            fail("tap lines driven while idle or dark while busy");
        if (pd == busy)
            fail("pd does not follow busy");
        if (valid && valid_before)
            fail("valid high for two cycles");

        if (pd_before && !pd) begin
            release_cycle = cycle;
            taps_seen = 0;
        end
        if (!pd && tap != 64'd1 && cycle < release_cycle + WAKE_CYCLES + expected_decisions)
            fail("tap 0 not driven through the wake-up");

        if (valid) begin
            expected_index = taps_seen * stride;
            expected_count = ones(recent[index], expected_decisions);
            expected_cycle = release_cycle + WAKE_CYCLES + expected_decisions * (taps_seen + 1);
            if (index != expected_index)
                fail($sformatf("index %0d where %0d was due", index, expected_index));
            if (count != expected_count)
                fail($sformatf("count %0d at tap %0d where %0d was due", count, index, expected_count));
            if (cycle != expected_cycle)
                fail($sformatf("tap %0d ended at cycle %0d, not %0d", index, cycle, expected_cycle));
            taps_seen++;
            if (taps_seen == expected_taps) begin
                if (busy || !pd)
                    fail("still busy after the last tap");
                sweeps_done++;
            end else if (!busy) begin
                fail("busy dropped before the last tap");
            end
        end

        pd_before = pd;
        valid_before = valid;
    end

    // STIMULUS

    task automatic check_idle(string when);
        if (pd !== 1'b1 || tap !== '0 || count !== '0 || index !== '0 || valid !== 1'b0 || busy !== 1'b0)
            fail({"outputs not idle ", when});
    endtask

    task automatic pulse_start(int cycles);
        @(posedge clk);
        #3 start = 1'b1;
        repeat (cycles) @(posedge clk);
        #3 start = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        #1 rst_n = 1'b0;
        #4 check_idle("in reset");
        #20 rst_n = 1'b1;

        // Coarse sweep, with start, full and decisions moved while it runs
        pulse_start(1);
        repeat (WAKE_CYCLES + 3 * 12) @(posedge clk);
        #3 full = 1'b1;
        decisions = 8'd5;
        pulse_start(2);
        wait (!busy);
        #3 full = 1'b0;
        decisions = 8'd12;
        repeat (20) @(posedge clk);
        if (sweeps_done != 1 || taps_seen != 8)
            fail($sformatf("coarse sweep gave %0d taps", taps_seen));
        if (pd !== 1'b1 || busy !== 1'b0 || tap !== '0)
            fail("a new sweep began without start");

        // Full sweep of three decisions a tap
        full = 1'b1;
        decisions = 8'd3;
        expected_decisions = 3;
        expected_taps = 64;
        stride = 1;
        pulse_start(1);
        #3 full = 1'b0;
        decisions = 8'd12;
        wait (!busy);
        repeat (5) @(posedge clk);
        if (sweeps_done != 2 || taps_seen != 64)
            fail($sformatf("full sweep gave %0d taps", taps_seen));

        // Reset in the middle of a sweep
        expected_decisions = 12;
        expected_taps = 8;
        stride = 8;
        pulse_start(1);
        repeat (WAKE_CYCLES + 20) @(posedge clk);
        #7 rst_n = 1'b0;
        #1 check_idle("after reset in a sweep");
        #30 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 check_idle("after reset was released");

        $display("sweeps = %0d", sweeps_done);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100000;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
