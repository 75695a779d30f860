module annbuf_trim_reset_tb;
    logic clk
    initial $finish;
endmodule
