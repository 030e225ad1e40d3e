module fatal_tb;
    initial $fatal(1, "stopped on purpose");
endmodule
