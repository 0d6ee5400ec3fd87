// Registered thermometer-to-binary encoder and DAC select of the 2.5-bit stage.
`timescale 1ns / 1ps

module encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] therm,  // t1 .. t6, thresholds -500 .. +500 mV
    output logic [2:0] code,   // comparators above threshold, 0 .. 6
    output logic [2:0] up,     // unit i to +Vref
    output logic [2:0] dn      // unit i to -Vref
);

  // Mid code: the DAC leaves every unit on the common mode.
  localparam logic [5:0] ThermReset = 6'b000111;

  logic [5:0] therm_q;

  // CAPTURE
  // The decisions go straight into flops, so the window before clk is only their setup time.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) therm_q <= ThermReset;
    else therm_q <= therm;
  end

  // CODE
  // A plain count tolerates a bubble in the thermometer word.
  always_comb begin
    code = 3'd0;
    for (int k = 0; k < 6; k++) code = code + {2'b00, therm_q[k]};
  end

  // DAC SELECT
  // Unit i takes t_i + t_(i+3) - 1, so the three units subtract exactly (code - 3) * Vref.
  // The select is decoded ahead of its own flops, because the drivers gate it 1.5 ns after clk and
  // a gate behind the flops does not fit in that window at the slow corner. Its reset is mid code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      up <= '0;
      dn <= '0;
    end else begin
      for (int i = 0; i < 3; i++) begin
        up[i] <= therm[i] & therm[i+3];
        dn[i] <= ~therm[i] & ~therm[i+3];
      end
    end
  end

endmodule
