// Prints the model's pedestal at node a of taps 8, 32 and 56, in mV.

`timescale 1ns / 1ps

module pedestal_tb;

    real  rail = 0.0;
    logic cmp;

    sampler_model #(.PARAMS("sampler_model.params")) dut (
        .rail(rail), .reflo(0.2), .refhi(0.4), .clk(1'b0), .pd(1'b1), .tap(64'd0), .cmp(cmp)
    );

    initial begin
        #1;
        $display("pedestal %.9f %.9f %.9f", dut.pedestal(0.225) * 1e3, dut.pedestal(0.3) * 1e3,
                 dut.pedestal(0.375) * 1e3);
        $finish;
    end

endmodule
