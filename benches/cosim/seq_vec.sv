// The access sequencer with its ports packed into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module seq_vec (
  input  logic [13:0] in,   // wdata, addr, we, req, rst_n, clk (bit 0)
  output logic [17:0] out   // RET, SAE, AE, CSLE, WLE, PCH_N, D, A, rvalid, ready (bit 0)
);

  revtencell_seq seq (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .req    (in[2]),
    .we     (in[3]),
    .addr   (in[9:4]),
    .wdata  (in[13:10]),
    .ready  (out[0]),
    .rvalid (out[1]),
    .A      (out[7:2]),
    .D      (out[11:8]),
    .PCH_N  (out[12]),
    .WLE    (out[13]),
    .CSLE   (out[14]),
    .AE     (out[15]),
    .SAE    (out[16]),
    .RET    (out[17])
  );

endmodule
