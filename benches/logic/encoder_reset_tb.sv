// Reset test of the encoder with unknown decisions before and during reset.
`timescale 1ns / 1ps

module encoder_reset_tb;

  logic clk = 0;
  logic rst_n = 1;
  logic [5:0] therm = 'x;
  logic [2:0] code, up, dn;

  int unknowns = 0;

  encoder dut (.*);

  // CLOCK
  // Rises 24 ns into each 50 ns cycle, as in the stage.
  initial
    forever begin
      #24.0 clk = 1;
      #25.0 clk = 0;
      #1.0;
    end

  function automatic int count_unknown(input logic [8:0] bits);
    int count = 0;
    for (int k = 0; k < 9; k++) if (bits[k] !== 1'b0 && bits[k] !== 1'b1) count++;
    return count;
  endfunction

  // SEQUENCE
  // The flops take unknown decisions for three edges, then reset is asserted between edges and
  // held across the next one.
  initial begin
    repeat (3) @(posedge clk);
    #10.0 rst_n = 0;
    #1.0 unknowns += count_unknown({code, up, dn});
    @(posedge clk);
    #1.0 unknowns += count_unknown({code, up, dn});
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
