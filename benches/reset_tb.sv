`timescale 1ns / 1ps

module reset_tb;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic        full;
    logic [7:0]  decisions;
    logic        cmp;
    logic        pd;
    logic [63:0] tap;
    logic [7:0]  count;
    logic [5:0]  index;
    logic        valid;
    logic        busy;

    sweep_sequencer dut (.*);

    // An output bit counts once if it is x or z at any of the checks.
    logic [80:0] unknown = '0;

    task automatic check_outputs;
        logic [80:0] outputs;
        outputs = {pd, tap, count, index, valid, busy};
        for (int bit_number = 0; bit_number < 81; bit_number++)
            if (outputs[bit_number] !== 1'b0 && outputs[bit_number] !== 1'b1)
                unknown[bit_number] = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Every input stays unknown except rst_n, and then clk
        #10 rst_n = 1'b0;
        #1 check_outputs();
        #10 clk = 1'b0;
        repeat (4) begin
            #10 clk = 1'b1;
            #1 check_outputs();
            #9 clk = 1'b0;
        end

        if (unknown[80])    $display("UNKNOWN after reset: pd");
        if (|unknown[79:16]) $display("UNKNOWN after reset: tap lines %h", unknown[79:16]);
        if (|unknown[15:8])  $display("UNKNOWN after reset: count bits %b", unknown[15:8]);
        if (|unknown[7:2])   $display("UNKNOWN after reset: index bits %b", unknown[7:2]);
        if (unknown[1])      $display("UNKNOWN after reset: valid");
        if (unknown[0])      $display("UNKNOWN after reset: busy");
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
