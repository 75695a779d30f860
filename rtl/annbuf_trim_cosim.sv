// d_cosim wrapper for annbuf_trim

// vlnggen reorders the ports of the top module, so everything goes through one
// input and one output vector. d_cosim lists each vector MSB first:
//   din  = {cmp, start, rst_n, clk}
//   dout = {done, code[4:0], open, trim}
// An a-device therefore reads [cmp start rst_n clk] [done c4 c3 c2 c1 c0 open trim].

module annbuf_trim_cosim (
    input  logic [3:0] din,
    output logic [7:0] dout
);

    logic       trim;
    logic       open;
    logic [4:0] code;
    logic       done;

    annbuf_trim search (
        .clk  (din[0]),
        .rst_n(din[1]),
        .start(din[2]),
        .cmp  (din[3]),
        .trim (trim),
        .open (open),
        .code (code),
        .done (done)
    );

    assign dout = {done, code, open, trim};

endmodule
