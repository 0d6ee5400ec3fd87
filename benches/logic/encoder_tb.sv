// Self-checking testbench of the encoder and DAC select in a loop with the real-number stage model.
`timescale 1ns / 1ps

module encoder_tb;

  localparam real VREF = 0.8;
  localparam real SPAN = 0.78;            // input extremes (V)
  localparam real RESIDUE_RANGE = 0.8;    // back end's input range (V)
  localparam real SETTLE_LIMIT = 0.8e-3;  // residue error at the end of ph2 (V)
  localparam int RAMP_CYCLES = 70;        // each way
  localparam int RANDOM_CYCLES = 240;
  localparam int WORD_CYCLES = 64;
  localparam int CYCLES = 2 * RAMP_CYCLES + RANDOM_CYCLES + WORD_CYCLES;
  localparam int BUBBLE_ODDS = 6;         // one cycle in this many, before the word sweep
  localparam int REPORT_LIMIT = 20;

  logic clk = 0;
  logic rst_n = 0;
  logic ph1 = 0, ph1e = 0, ph2 = 0;
  real vin = 0.0;
  real vres;
  logic [5:0] therm_model;
  logic [5:0] bubble = '0;
  logic [5:0] therm;
  logic [2:0] code, up, dn;

  int cycle = -1;
  int seed = 20261225;

  arnstage_model model (
      .ph1  (ph1),
      .ph1e (ph1e),
      .ph2  (ph2),
      .vin  (vin),
      .up   (up),
      .dn   (dn),
      .therm(therm_model),
      .vres (vres)
  );

  encoder dut (.*);

  // Bubbles go in between the comparators and the flops.
  assign therm = therm_model ^ bubble;

  // INPUT
  // A slow ramp up and down, then random levels, which the word sweep keeps.
  function automatic real input_level(input int n);
    if (n < RAMP_CYCLES) return -SPAN + 2.0 * SPAN * n / (RAMP_CYCLES - 1);
    if (n < 2 * RAMP_CYCLES) return SPAN - 2.0 * SPAN * (n - RAMP_CYCLES) / (RAMP_CYCLES - 1);
    return SPAN * $dist_uniform(seed, -1000, 1000) / 1000.0;
  endfunction

  // PHASES
  // The input moves here, as ph1 rises, because a separate process waiting on ph1 would miss the
  // edge at time zero.
  initial
    forever begin
      cycle = cycle + 1;
      vin   = input_level(cycle);
      ph1   = 1;
      ph1e  = 1;
      #22.0 ph1e = 0;
      #0.5 ph1 = 0;
      #1.5 clk = 1;
      #1.5 ph2 = 1;
      #20.0 ph2 = 0;
      #3.5 clk = 0;
      #1.0;
    end

  // BUBBLES
  // A pair swapped across the transition keeps the count, and a lone flipped bit away from it
  // leaves a hole or an island. The last cycles force every 6-bit word in turn.
  function automatic logic [5:0] lone_bit(input int ones, input int pick);
    int allowed = 0;
    for (int k = 0; k < 6; k++)
      if (k != ones - 1 && k != ones) begin
        if (allowed == pick) return 6'b1 << k;
        allowed++;
      end
    return '0;
  endfunction

  always @(negedge ph1e) begin
    int ones;
    #0.1;
    ones = $countones(therm_model);
    bubble = '0;
    if (cycle >= CYCLES - WORD_CYCLES) bubble = therm_model ^ 6'(cycle - (CYCLES - WORD_CYCLES));
    else if ($dist_uniform(seed, 1, BUBBLE_ODDS) == 1) begin
      if (ones >= 1 && ones <= 5 && $dist_uniform(seed, 0, 1) == 1) bubble = 6'b11 << (ones - 1);
      else bubble = lone_bit(ones, $dist_uniform(seed, 0, (ones == 0 || ones == 6) ? 4 : 3));
    end
  end

  // RESET
  // Held for the first two cycles, then asserted twice in the run: once in ph1 and once inside ph2.
  task automatic drive_reset(input int at_cycle, input real offset, input logic level);
    wait (cycle == at_cycle);
    #(offset) rst_n = level;
  endtask

  initial begin
    drive_reset(2, 10.0, 1);
    drive_reset(100, 10.0, 0);
    drive_reset(103, 10.0, 1);
    drive_reset(250, 35.0, 0);
    drive_reset(252, 10.0, 1);
  end

  // REFERENCE
  // The word that the flops took at the last clk edge, or mid code from reset until the next edge.
  logic [5:0] registered;
  bit held_in_reset = 1;
  bit clean;  // the registered word is the model's own
  bit clean_at_ph2;
  int level_at_ph2;
  real sampled;

  bit select_moved;  // up or dn changed while ph2 was high

  int failures = 0;
  int output_checks = 0, reset_checks = 0;
  int residue_checks = 0, range_checks = 0, moved_cycles = 0;
  int injected = 0;
  int codes_seen[7];
  bit words_seen[64];

  always @(negedge rst_n) held_in_reset = 1;

  always @(posedge clk)
    if (rst_n) begin
      registered = therm;
      held_in_reset = 0;
      clean = bubble == '0;
      words_seen[therm] = 1;
      if (clean) codes_seen[$countones(therm)]++;
      else injected++;
    end

  always @(negedge ph1e) sampled = vin;

  function automatic logic [8:0] expected_outputs();
    logic [2:0] up_expected, dn_expected;
    int level;
    if (held_in_reset) return {3'd3, 3'b000, 3'b000};
    for (int i = 0; i < 3; i++) begin
      level = int'(registered[i]) + int'(registered[i+3]) - 1;
      up_expected[i] = level == 1;
      dn_expected[i] = level == -1;
    end
    return {3'($countones(registered)), up_expected, dn_expected};
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("FAIL at %0.3f ns, cycle %0d: %s", $realtime, cycle, message);
  endtask

  // OUTPUT CHECKS
  task automatic check_outputs(input string moment);
    logic [8:0] expected;
    string state;
    expected = expected_outputs();
    if (held_in_reset) state = "in reset";
    else state = $sformatf("word %b", registered);
    output_checks++;
    if (held_in_reset) reset_checks++;
    if ({code, up, dn} !== expected)
      fail($sformatf("%s, %s: code %b up %b dn %b, expected code %b up %b dn %b", moment, state, code,
                     up, dn, expected[8:6], expected[5:3], expected[2:0]));
  endtask

  always @(posedge ph2) begin
    check_outputs("ph2 rise");
    level_at_ph2 = held_in_reset ? 0 : $countones(registered) - 3;
    clean_at_ph2 = !held_in_reset && clean;
    select_moved = 0;
  end

  always @(up, dn) if (ph2) select_moved = 1;

  always @(negedge ph2) check_outputs("ph2 fall");

  always @(negedge rst_n) #0.1 check_outputs("reset asserted");

  always @(posedge rst_n) #0.1 check_outputs("reset released");

  // RESIDUE CHECKS
  // The residue held at ph2 falling must land on 4 vin - (code - 3) VREF for the code that the
  // select carried when ph2 rose. A cycle whose select changed inside ph2 (a reset asserted there)
  // has had too little of the phase left to settle, so it is counted and printed, not checked. A
  // cycle whose flops took the model's own word must also stay inside the back end's range.
  always @(negedge ph2) begin
    real ideal;
    int level_now;
    ideal = 4.0 * sampled - level_at_ph2 * VREF;
    if (select_moved) begin
      moved_cycles++;
      level_now = $countones(up) - $countones(dn);
      $display("cycle %0d: select changed inside ph2, residue %0.6f V not checked", cycle, vres);
      $display("  ideal %0.6f V at level %0d when ph2 rose, %0.6f V at level %0d when it fell", ideal,
               level_at_ph2, 4.0 * sampled - level_now * VREF, level_now);
    end else begin
      residue_checks++;
      if (vres - ideal > SETTLE_LIMIT || ideal - vres > SETTLE_LIMIT)
        fail($sformatf("residue %0.6f V, expected %0.6f V at level %0d", vres, ideal, level_at_ph2));
    end
    if (clean_at_ph2 && !select_moved) begin
      range_checks++;
      if (vres > RESIDUE_RANGE || vres < -RESIDUE_RANGE)
        fail($sformatf("residue %0.6f V outside +-%0.1f V (vin %0.4f V)", vres, RESIDUE_RANGE,
                       sampled));
    end
  end

  // COVERAGE
  // A stimulus that missed a code, a word, a bubble or a reset check would pass too easily.
  task automatic check_coverage();
    for (int c = 0; c < 7; c++)
      if (codes_seen[c] == 0) fail($sformatf("code %0d never registered from the model", c));
    for (int w = 0; w < 64; w++) if (!words_seen[w]) fail($sformatf("word %b never registered", 6'(w)));
    if (injected == 0) fail("no injected word was registered");
    if (reset_checks == 0) fail("no output check fell in reset");
    if (range_checks == 0) fail("no residue range check ran");
    if (moved_cycles == 0) fail("the reset inside ph2 never changed the select");
  endtask

  initial begin
    wait (cycle == CYCLES);
    check_coverage();
    $display("%0d cycles: %0d output checks (%0d in reset), %0d residue checks (%0d of range)", CYCLES,
             output_checks, reset_checks, residue_checks, range_checks);
    $display("%0d cycles with the select changed inside ph2, residue not checked", moved_cycles);
    $display("%0d injected words registered", injected);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
