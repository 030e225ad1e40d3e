// Full 64-tap sweep of the real-number model under the bench's rail bounce, over sampling phases.

`timescale 1ns / 1ps

module model_distribution_tb;

    // +center=V +amplitude=V +frequency=HZ +phase=DEG +phases=P +repeats=R
    real    center;
    real    amplitude;
    real    frequency;
    real    phase;
    integer phases;
    integer repeats;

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
    always #10 clk = ~clk;

    // BOUNCE
    // The bounce moves by 150 degrees a sample, so twelve samples visit twelve
    // phases 30 degrees apart. Offset p of P shifts all of them by p 30 / P
    // degrees. The rail is evaluated every 10 ps for 2 ns after each falling
    // clk edge, which covers the sampling instant, and held in between.
    real shift;
    integer step;

    always @(negedge clk) begin
        for (step = 0; step < 200; step++) begin
            rail = center + amplitude
                 * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1e-9 + (phase + shift) * 3.14159265358979 / 180.0);
            #0.01;
        end
    end

    integer tap;
    integer offset;
    integer count;
    integer high;
    integer total;

    initial begin
        if (!$value$plusargs("center=%f", center) || !$value$plusargs("amplitude=%f", amplitude) ||
            !$value$plusargs("frequency=%f", frequency) || !$value$plusargs("phase=%f", phase) ||
            !$value$plusargs("phases=%d", phases) || !$value$plusargs("repeats=%d", repeats))
            $fatal(1, "model_distribution_tb: +center, +amplitude, +frequency, +phase, +phases and +repeats are needed");
        if (phases < 1 || repeats < 1)
            $fatal(1, "model_distribution_tb: %0d phases, %0d repeats", phases, repeats);
        shift = 0.0;
        rail = center;

        // Wake-up: pd falls at 100 ns and the sweep starts 2 us later.
        #100 pd = 1'b0;
        repeat (100) @(posedge clk);

        // SWEEP
        // The tap and the phase offset change at the rising edge, while the S/H
        // tracks, and each decision is read at the next rising edge.
        for (tap = 0; tap < 64; tap++) begin
            tap_lines = '0;
            tap_lines[tap] = 1'b1;
            high = 0;
            total = 0;
            for (offset = 0; offset < phases; offset++) begin
                shift = offset * 30.0 / phases;
                for (count = 0; count < 12 * repeats; count++) begin
                    @(posedge clk);
                    if (cmp === 1'b1) high++;
                    else if (cmp !== 1'b0) $fatal(1, "model_distribution_tb: cmp is %b at tap %0d", cmp, tap);
                    total++;
                end
            end
            $display("tap %0d %0d %0d", tap, high, total);
        end
        $finish;
    end

endmodule
