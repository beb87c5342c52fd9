// meiba_seq_cosim: meiba_seq with one input vector and one output vector, the shape that ngspice's
// d_cosim (Icarus, ivlng) maps port by port. Hand-written; used by the transistor benches only.
//   din  = {EN, BIASOK, MODE, RST_N, CLK}
//   dout = {HOLD, READY, CFAST, BFAST}
`timescale 1ns / 1ps
module meiba_seq_cosim (
  input  logic [4:0] din,
  output logic [3:0] dout
);
  meiba_seq u_seq (
    .CLK   (din[0]),
    .RST_N (din[1]),
    .MODE  (din[2]),
    .BIASOK(din[3]),
    .EN    (din[4]),
    .BFAST (dout[0]),
    .CFAST (dout[1]),
    .READY (dout[2]),
    .HOLD  (dout[3])
  );
endmodule
