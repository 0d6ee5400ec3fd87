// One input and one output vector around the encoder for ngspice's d_cosim.
`timescale 1ns / 1ps

module encoder_cosim (
    input  logic [7:0] stimulus,  // {rst_n, clk, therm[5:0]}
    output logic [8:0] response   // {code[2:0], up[2:0], dn[2:0]}
);

  logic [2:0] code, up, dn;

  encoder core (
      .clk  (stimulus[6]),
      .rst_n(stimulus[7]),
      .therm(stimulus[5:0]),
      .code (code),
      .up   (up),
      .dn   (dn)
  );

  assign response = {code, up, dn};

endmodule
