// Registered DAC select and thermometer-to-binary code of the 2.5-bit stage.
`timescale 1ns / 1ps

module encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] therm,  // t1 .. t6, thresholds -500 .. +500 mV
    output logic [2:0] code,   // comparators above threshold, 0 .. 6
    output logic [2:0] up,     // unit i to +Vref
    output logic [2:0] dn      // unit i to -Vref
);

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

  // CODE
  // Counted from the select flops and never from a second register of the decisions: a decision
  // edge between two sets of capture windows would otherwise give a code that the DAC did not
  // subtract. The sum equals the count of ones for every word, bubbles included.
  always_comb begin
    code = 3'd3;
    for (int i = 0; i < 3; i++) code = code + {2'b00, up[i]} - {2'b00, dn[i]};
  end

endmodule
