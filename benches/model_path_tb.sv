// Rail staircase on the real-number model at one tap, counting the decisions at every level.

`timescale 1ns / 1ps

module model_path_tb;

    // +tap=K +start=V +step=V +levels=N +decisions=M
    integer tap;
    real    start;
    real    step;
    integer levels;
    integer decisions;

    real         rail;
    real         reflo = 0.2;
    real         refhi = 0.4;
    logic        clk = 1'b0;
    logic        pd = 1'b1;
    logic [63:0] tap_lines = '0;
    logic        cmp;

    sampler_model #(.PARAMS("sampler_model.params"), .SEED(1)) dut (
        .rail(rail), .reflo(reflo), .refhi(refhi), .clk(clk), .pd(pd), .tap(tap_lines), .cmp(cmp)
    );

    // CLOCK
    // 50 MHz, rising at 0 and falling at 10 ns, as in the transistor benches
    always #10 clk = ~clk;

    integer level;
    integer count;
    integer high;

    initial begin
        if (!$value$plusargs("tap=%d", tap) || !$value$plusargs("start=%f", start) ||
            !$value$plusargs("step=%f", step) || !$value$plusargs("levels=%d", levels) ||
            !$value$plusargs("decisions=%d", decisions))
            $fatal(1, "model_path_tb: +tap, +start, +step, +levels and +decisions are needed");
        if (tap < 0 || tap > 63 || levels < 1 || decisions < 1)
            $fatal(1, "model_path_tb: tap %0d, %0d levels, %0d decisions", tap, levels, decisions);
        rail = start;
        tap_lines[tap] = 1'b1;

        // Wake-up: pd falls at 100 ns and the first level starts 2 us later.
        #100 pd = 1'b0;
        repeat (100) @(posedge clk);

        // STAIRCASE
        // The rail moves 0.5 ns after the rising edge, while the S/H tracks, and
        // each decision is read at the next rising edge.
        for (level = 0; level < levels; level++) begin
            #0.5 rail = start + level * step;
            high = 0;
            for (count = 0; count < decisions; count++) begin
                @(posedge clk);
                if (cmp === 1'b1) high++;
                else if (cmp !== 1'b0) $fatal(1, "model_path_tb: cmp is %b at level %0d", cmp, level);
            end
            $display("level %.7f %0d %0d", start + level * step, high, decisions);
        end
        $finish;
    end

endmodule
