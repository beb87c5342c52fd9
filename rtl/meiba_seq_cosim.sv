// meiba_seq_cosim: meiba_seq with one input vector and one output vector, the shape that ngspice's
// d_cosim (Icarus, ivlng) maps port by port. Hand-written; used by the transistor benches only.
//   din  = {BIASOK, MODE, RST_N, CLK}
//   dout = {READY, CFAST, BFAST}
`timescale 1ns / 1ps
module meiba_seq_cosim (
  input  logic [3:0] din,
  output logic [2:0] dout
);
  meiba_seq u_seq (
    .CLK   (din[0]),
    .RST_N (din[1]),
    .MODE  (din[2]),
    .BIASOK(din[3]),
    .BFAST (dout[0]),
    .CFAST (dout[1]),
    .READY (dout[2])
  );
endmodule
