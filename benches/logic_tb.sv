`timescale 1ns / 1ps

// Icarus does not pass a string parameter on to an instance, so the file name comes in
// as a macro (iverilog -DPARAMETER_FILE=...).
`ifndef PARAMETER_FILE
`define PARAMETER_FILE "sampler_model.params"
`endif

module logic_tb;

    localparam int  WAKE_CYCLES = 26;
    localparam real IDLE_RAIL = 1.2;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        full = 1'b0;
    logic [7:0]  decisions = 8'd12;
    logic        cmp;
    logic        pd;
    logic [63:0] tap;
    logic [7:0]  count;
    logic [5:0]  index;
    logic        valid;
    logic        busy;
    real         rail = IDLE_RAIL;
    real         reflo = 0.2;
    real         refhi = 0.4;

    sweep_sequencer dut (.*);

    sampler_model #(.PARAMS(`PARAMETER_FILE), .SEED(7)) model (
        .rail, .reflo, .refhi, .clk, .pd, .tap, .cmp
    );

    always #10 clk = ~clk;

    // MODEL PARAMETERS

    // The bench needs the gain to place the rail around the tap and the wake time to
    // know which decisions the model must leave unknown.
    real gain = 0.0;
    real wake_ns = -1.0;

    task automatic read_params;
        string  name;
        real    value;
        integer fd;
        fd = $fopen(`PARAMETER_FILE, "r");
        if (fd == 0) $fatal(1, "logic_tb: no parameter file %s", `PARAMETER_FILE);
        while (!$feof(fd)) begin
            if ($fscanf(fd, "%s %f\n", name, value) != 2) $fatal(1, "logic_tb: unreadable line in %s", `PARAMETER_FILE);
            if (name == "gain") gain = value;
            else if (name == "wake_ns") wake_ns = value;
        end
        $fclose(fd);
        if (!(gain > 0.0) || wake_ns < 0.0) $fatal(1, "logic_tb: %s lacks gain or wake_ns", `PARAMETER_FILE);
    endtask

    // FAILURES

    int failures = 0;
    int sweeps = 0;

    task automatic fail(string what);
        failures++;
        $display("FAIL at %t: %s", $realtime, what);
    endtask

    function automatic int tap_number(logic [63:0] lines);
        if ($isunknown(lines) || $countones(lines) != 1)
            return -1;
        for (int k = 0; k < 64; k++)
            if (lines[k])
                return k;
        return -1;
    endfunction

    // RAIL

    // Each decision gets its own held level 5 to 20 mV from the driven tap, of random sign,
    // except the last decision of a tap, which is above the tap on even visits and below
    // it on odd ones. A count that takes one decision from the neighbouring tap therefore
    // always differs from the true one.
    integer seed = 31;

    task automatic set_rail(input int visit, input bit last);
        int  k;
        real delta;
        bit  above;
        k = tap_number(tap);
        if (k < 0) begin
            rail = IDLE_RAIL;
            return;
        end
        delta = (5 + ($random(seed) & 15)) * 1.0e-3;
        above = last ? visit % 2 == 0 : $random(seed) & 1;
        rail = (reflo + k * (refhi - reflo) / 64.0 + (above ? delta : -delta)) / gain;
    endtask

    // CYCLE CHECKS

    realtime last_rise = -1.0;

    always @(posedge clk)
        last_rise = $realtime;

    always @(tap)
        if (rst_n === 1'b1 && $realtime != last_rise)
            fail($sformatf("tap lines moved away from a rising clk edge, to %h", tap));

    always @(negedge clk) if (rst_n === 1'b1) begin
        if (busy === 1'b1 && tap_number(tap) < 0)
            fail($sformatf("tap lines %h while busy", tap));
        if (busy === 1'b0 && tap !== '0)
            fail($sformatf("tap lines %h while idle", tap));
        if (!(pd === 1'b1 && busy === 1'b0) && !(pd === 1'b0 && busy === 1'b1))
            fail($sformatf("pd %b with busy %b", pd, busy));
    end

    // SWEEP

    task automatic expect_outputs(string when, logic pd_due, logic [63:0] tap_due, logic valid_due);
        if (pd !== pd_due || busy !== !pd_due)
            fail($sformatf("%s: pd %b and busy %b, pd %b was due", when, pd, busy, pd_due));
        if (tap !== tap_due)
            fail($sformatf("%s: tap lines %h, %h were due", when, tap, tap_due));
        if (valid !== valid_due)
            fail($sformatf("%s: valid %b, %b was due", when, valid, valid_due));
    endtask

    task automatic expect_idle(string when);
        expect_outputs(when, 1'b1, '0, 1'b0);
        if (count !== '0 || index !== '0)
            fail($sformatf("%s: count %0d and index %0d, both 0 were due", when, count, index));
    endtask

    // Runs one sweep from start and checks every output after every edge. The decision
    // registered at an edge was taken on the tap driven before that edge, so the edge
    // that moves the tap closes the old tap. A nonzero abort_edge asserts reset just after
    // that edge and leaves the sweep there.
    task automatic run_sweep(input bit sweep_full, input int requested, input bit disturb,
                             input int abort_edge);
        int          span;
        int          stride;
        int          last_edge;
        int          visit;
        int          hits;
        int          unknowns;
        logic        decision;
        logic [63:0] driven;
        realtime     released;
        string       when;

        span      = requested == 0 ? 1 : requested;
        stride    = sweep_full ? 1 : 8;
        last_edge = WAKE_CYCLES + (64 / stride) * span;

        @(posedge clk);
        #3;
        expect_outputs("before start", 1'b1, '0, 1'b0);
        start     = 1'b1;
        full      = sweep_full;
        decisions = requested[7:0];

        @(posedge clk);
        released = $realtime;
        #2;
        if (!disturb)
            start = 1'b0;
        expect_outputs("after the edge that took start", 1'b0, 64'd1, 1'b0);
        set_rail(0, 1'b0);

        hits = 0;
        unknowns = 0;
        for (int edge_number = 1; edge_number <= last_edge; edge_number++) begin
            @(posedge clk);
            decision = cmp;
            driven   = tap;
            #2;
            when = $sformatf("edge %0d of a %s sweep of %0d decisions", edge_number,
                             sweep_full ? "full" : "coarse", requested);

            // Start, full and decisions moved while busy
            if (disturb) begin
                if (edge_number == 3) begin
                    start = 1'b0;
                end else if (edge_number == WAKE_CYCLES + span + 4) begin
                    start     = 1'b1;
                    full      = !sweep_full;
                    decisions = 8'd5;
                end else if (edge_number == WAKE_CYCLES + span + 6) begin
                    start = 1'b0;
                end
            end

            // Unknown from the model until its wake time
            if ($realtime - 2.0 <= released + wake_ns) begin
                if (decision !== 1'bx)
                    fail($sformatf("%s: decision %b from the model before its wake time", when, decision));
                unknowns++;
            end

            if (edge_number <= WAKE_CYCLES) begin
                expect_outputs(when, 1'b0, 64'd1, 1'b0);
            end else begin
                visit = (edge_number - WAKE_CYCLES - 1) / span;
                if (driven !== 64'd1 << (visit * stride))
                    fail($sformatf("%s: decision taken on tap lines %h, not tap %0d", when, driven,
                                   visit * stride));
                if ($isunknown(decision))
                    fail($sformatf("%s: unknown decision counted at tap %0d", when, visit * stride));
                hits += decision === 1'b1;

                if ((edge_number - WAKE_CYCLES) % span != 0) begin
                    expect_outputs(when, 1'b0, 64'd1 << (visit * stride), 1'b0);
                end else begin
                    if (edge_number == last_edge)
                        expect_outputs(when, 1'b1, '0, 1'b1);
                    else
                        expect_outputs(when, 1'b0, 64'd1 << ((visit + 1) * stride), 1'b1);
                    if (index !== 6'(visit * stride) || count !== 8'(hits))
                        fail($sformatf("%s: count %0d at index %0d, count %0d at tap %0d was due",
                                       when, count, index, hits, visit * stride));
                    hits = 0;
                end
            end

            if (edge_number == abort_edge) begin
                #5 rst_n = 1'b0;
                #1 expect_idle($sformatf("reset after %s", when));
                repeat (2) begin
                    @(posedge clk);
                    #2 expect_idle("in reset");
                end
                #5 rst_n = 1'b1;
                start = 1'b0;
                return;
            end

            visit = (edge_number - WAKE_CYCLES) / span;
            set_rail(visit, edge_number >= WAKE_CYCLES && (edge_number + 1 - WAKE_CYCLES) % span == 0);
        end

        // The model's wake time must reach into the last two wake cycles, or the case
        // would not show stale decisions at tap 0.
        if (unknowns < WAKE_CYCLES - 2)
            fail($sformatf("only %0d unknown decisions before a wake time of %0.1f ns", unknowns, wake_ns));

        start     = 1'b0;
        full      = 1'b0;
        decisions = 8'd12;
        repeat (3) begin
            @(posedge clk);
            #2 expect_outputs("after the sweep", 1'b1, '0, 1'b0);
        end
        sweeps++;
    endtask

    // SEQUENCE

    initial begin
        $timeformat(-9, 1, " ns", 0);
        read_params();

        #1 rst_n = 1'b0;
        #4 expect_idle("in reset");
        #40 rst_n = 1'b1;

        run_sweep(1'b0, 12, 1'b1, 0);
        run_sweep(1'b1, 12, 1'b0, 0);
        run_sweep(1'b0, 1, 1'b0, 0);
        run_sweep(1'b1, 1, 1'b0, 0);
        run_sweep(1'b0, 255, 1'b0, 0);
        run_sweep(1'b1, 255, 1'b0, 0);
        run_sweep(1'b0, 0, 1'b0, 0);
        run_sweep(1'b1, 0, 1'b0, 0);

        // Reset in the wake-up and in the middle of a full sweep
        run_sweep(1'b0, 12, 1'b0, 10);
        run_sweep(1'b1, 12, 1'b0, WAKE_CYCLES + 5 * 12 + 7);
        run_sweep(1'b0, 12, 1'b0, 0);

        if (sweeps != 9)
            fail($sformatf("%0d sweeps ran to the end, not 9", sweeps));
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #2_000_000;
        fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
