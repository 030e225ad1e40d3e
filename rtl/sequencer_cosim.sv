// Presents the sweep sequencer to ngspice d_cosim through the Icarus shim.

`timescale 1ns / 1ps

// The shim passes at most 32 bits a port, so the tap lines leave in four groups of 16.
// Every port is one group of d_cosim's vectors, most significant bit first.
module sequencer_cosim #(
    parameter bit       FULL      = 1'b0,
    parameter bit [7:0] DECISIONS = 8'd12
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cmp,
    output logic        pd,
    output logic        busy,
    output logic        valid,
    output logic [5:0]  index,
    output logic [7:0]  count,
    output logic [15:0] tap_3,          // tap63 first
    output logic [15:0] tap_2,
    output logic [15:0] tap_1,
    output logic [15:0] tap_0           // tap0 last
);

    logic [63:0] tap;

    assign {tap_3, tap_2, tap_1, tap_0} = tap;

    sweep_sequencer sequencer (
        .clk,
        .rst_n,
        .start,
        .full      (FULL),
        .decisions (DECISIONS),
        .cmp,
        .pd,
        .tap,
        .count,
        .index,
        .valid,
        .busy
    );

endmodule
