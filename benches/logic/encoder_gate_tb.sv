// Routed encoder netlist with SDF delays: a decision edge swept across clk must never split code from the select.
`timescale 1ns / 1ps

module encoder_gate_tb;

  localparam real FIRST_OFFSET = -0.6;  // decision edge from the clk pin (ns)
  localparam real OFFSET_STEP = 0.05;
  localparam int OFFSETS = 25;

  logic clk = 0;
  logic rst_n = 0;
  logic [5:0] therm = 6'b000111;
  wire [2:0] code, up, dn;

  int cases = 0, disagreements = 0, unknowns = 0, missed_windows = 0;
  realtime clock_edge = 0.0, clock_to_select = 0.0;

  encoder dut (
      .clk  (clk),
      .rst_n(rst_n),
      .therm(therm),
      .code (code),
      .up   (up),
      .dn   (dn)
  );

  string sdf_file;

  initial begin
    if (!$value$plusargs("sdf=%s", sdf_file)) begin
      $display("error: no +sdf=FILE given");
      $finish(1);
    end
    $sdf_annotate(sdf_file, dut);
  end

  // CLOCK
  // Rises 24 ns into each 50 ns cycle, as in the stage.
  always begin
    #24.0 clk = 1;
    #25.0 clk = 0;
    #1.0;
  end

  // CLOCK TO SELECT
  // Latest select change after a clk edge, which shows that the SDF delays took hold
  always @(posedge clk) clock_edge = $realtime;

  always @(up or dn)
    if (rst_n && $realtime - clock_edge < 10.0 && $realtime - clock_edge > clock_to_select)
      clock_to_select = $realtime - clock_edge;

  function automatic logic [5:0] thermometer(input int ones);
    return 6'((1 << ones) - 1);
  endfunction

  // One case: the old word is taken at one clk edge, and the decision that changes moves to the
  // new word near the next edge. The outputs are read 10 ns after that edge.
  task automatic sweep(input int from_code, input int to_code);
    real start, offset;
    int level, taken_old = 0, taken_new = 0;
    for (int k = 0; k < OFFSETS; k++) begin
      offset = FIRST_OFFSET + OFFSET_STEP * k;
      start  = $realtime;
      #(5.0) therm = thermometer(from_code);
      #(start + 74.0 + offset - $realtime) therm = thermometer(to_code);
      #(start + 84.0 - $realtime);
      cases++;
      // Icarus gives $isunknown of a concatenation as 1, so the word is reduced instead.
      if ((^{code, up, dn}) === 1'bx) begin
        unknowns++;
        $display("UNKNOWN %0d to %0d, edge %+0.2f ns: code %b up %b dn %b", from_code, to_code, offset,
                 code, up, dn);
      end else begin
        level = int'(up[0]) + int'(up[1]) + int'(up[2]) - int'(dn[0]) - int'(dn[1]) - int'(dn[2]);
        if (int'(code) - 3 != level || (code != from_code && code != to_code)) begin
          disagreements++;
          $display("DISAGREE %0d to %0d, edge %+0.2f ns: code %0d, DAC level %0d", from_code, to_code,
                   offset, code, level);
        end
        if (code == from_code) taken_old++;
        if (code == to_code) taken_new++;
      end
      #(start + 100.0 - $realtime);
    end

    // A sweep that never crosses the capture window proves nothing.
    if (taken_old == 0 || taken_new == 0) begin
      missed_windows++;
      $display("MISSED %0d to %0d: old word taken %0d times, new word %0d times", from_code, to_code,
               taken_old, taken_new);
    end
  endtask

  // SEQUENCE
  // Every step between neighbouring codes, both ways. The first case starts at 100 ns, 26 ns
  // ahead of a clk edge.
  initial begin
    #10.0 rst_n = 1;
    #90.0;
    for (int c = 0; c < 6; c++) begin
      sweep(c, c + 1);
      sweep(c + 1, c);
    end
    $display("%0d cases: %0d unknown, %0d windows missed", cases, unknowns, missed_windows);
    $display("clock_to_select_ns = %0.3f", clock_to_select);
    $display("disagreements = %0d", disagreements + unknowns + missed_windows);
    $finish(0);
  end

endmodule
