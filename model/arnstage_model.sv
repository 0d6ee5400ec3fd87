// Real-number model of the 2.5-bit, gain-4 stage: comparators, DAC subtraction and settling residue.
`timescale 1ns / 1ps

module arnstage_model #(
    parameter real VREF          = 0.8,    // reference of the ideal transfer (V)
    parameter real GAIN_ERROR    = 0.0,    // static gain error, gain = 4 (1 - GAIN_ERROR)
    parameter real DAC_ERROR     = 0.0,    // DAC step error, step = VREF (1 - DAC_ERROR)
    parameter real OFFSET        = 0.0,    // residue offset (V)
    parameter real CUBIC         = 0.0,    // third-order input term, residue at vin = VREF (V)
    parameter real FEEDBACK      = 0.17,   // feedback factor seen at the summing node
    parameter real KICK          = 0.0,    // summing node before the plates land, per volt of vin
    parameter real LANDING       = 0.4,    // plates land after ph2 rises (ns)
    parameter real DEAD_TIME     = 0.3,    // output short opens after ph2 rises (ns)
    parameter real DWELL         = 0.0,    // further delay of the OTA's first move, per volt of vin (ns/V)
    parameter real SHORT_GAIN    = 0.0,    // output across the closed short per volt at the summing node
    parameter real SLEW          = 0.5,    // slew rate at a large error (V/ns)
    parameter real TAU           = 1.5,    // linear settling time constant (ns)
    parameter real DOUBLET       = 0.0,    // slow doublet amplitude, a fraction of the step
    parameter real DOUBLET_TAU   = 10.0,   // slow doublet time constant (ns)
    parameter real DOUBLET_INPUT = 0.0,    // slow doublet amplitude excited by the input part, 4 vin (V/V)
    parameter real OFFSET1       = 0.0,    // comparator offsets (V), t1 .. t6
    parameter real OFFSET2       = 0.0,
    parameter real OFFSET3       = 0.0,
    parameter real OFFSET4       = 0.0,
    parameter real OFFSET5       = 0.0,
    parameter real OFFSET6       = 0.0,
    parameter real STEP          = 0.01    // output update interval (ns)
) (
    input  logic       ph1,    // track, output short
    input  logic       ph1e,   // falling edge samples vin and latches the comparators
    input  logic       ph2,    // amplify
    input  real        vin,    // differential input (V)
    input  logic [2:0] up,     // unit i to +VREF
    input  logic [2:0] dn,     // unit i to -VREF
    output logic [5:0] therm,  // t1 .. t6
    output real        vres    // differential residue (V)
);

  real thresholds[6];
  real offsets[6];
  real sampled;
  real target;
  real origin;      // output at which the present response started (V)
  real input_part;  // bottom-plate swing that excites the doublet (V)
  real rise;        // ph2 rising (ns)
  real start;       // start of the present response (ns)
  bit restarted;    // select changed inside ph2
  int level;

  initial begin
    thresholds = '{-5.0 / 8.0, -3.0 / 8.0, -1.0 / 8.0, 1.0 / 8.0, 3.0 / 8.0, 5.0 / 8.0};
    offsets = '{OFFSET1, OFFSET2, OFFSET3, OFFSET4, OFFSET5, OFFSET6};
    therm = 6'b000111;
    vres = 0.0;
    sampled = 0.0;
    restarted = 1'b0;
  end

  // SAMPLE AND DECIDE
  // Ladder taps sit at +-1/8, 3/8 and 5/8 of VREF.
  always @(negedge ph1e) begin
    sampled = vin;
    for (int k = 0; k < 6; k++) therm[k] <= vin > thresholds[k] * VREF + offsets[k];
  end

  // DAC LEVEL
  function automatic int dac_level(input logic [2:0] u, input logic [2:0] d);
    return int'(u[0]) + int'(u[1]) + int'(u[2]) - int'(d[0]) - int'(d[1]) - int'(d[2]);
  endfunction

  // STATIC TRANSFER
  // Vres = 4 (1 - GAIN_ERROR) (vin - d VREF (1 - DAC_ERROR) / 4) + OFFSET + CUBIC (vin / VREF)^3. The
  // cubic term holds the capacitors' voltage coefficient and the OTA's compression at full swing.
  function automatic real settled(input int d);
    return 4.0 * (1.0 - GAIN_ERROR) * (sampled - d * VREF * (1.0 - DAC_ERROR) / 4.0) + OFFSET
        + CUBIC * (sampled / VREF) ** 3;
  endfunction

  // SLEWING AND LINEAR SETTLING
  // The input pair steers its tail as tanh of the summing-node error FEEDBACK e, with its knee at
  // FEEDBACK SLEW TAU, so de/dt = -SLEW tanh(e / (SLEW TAU)) for the remaining output error e. It
  // slews at SLEW for a large e, settles with TAU for a small one, and sinh(e / (SLEW TAU)) decays
  // as exp(-t / TAU). The branches keep sinh within range.
  function automatic real slewed(input real step, input real t);
    real scale, x0, x;
    scale = SLEW * TAU;
    x0 = (step < 0.0 ? -step : step) / scale;
    if (x0 - t / TAU > 30.0) x = x0 - t / TAU;
    else if (x0 > 30.0) x = $asinh(0.5 * $exp(x0 - t / TAU));
    else x = $asinh($sinh(x0) * $exp(-t / TAU));
    return step - (step < 0.0 ? -scale : scale) * x;
  endfunction

  // SLOW DOUBLET
  // (DOUBLET step + DOUBLET_INPUT 4 vin) (exp(-t / DOUBLET_TAU) - exp(-t / TAU)) comes off the step.
  // Its second part follows the bottom plates' whole swing, which away from mid code is much larger
  // than the residue.
  function automatic real response(input real step, input real input_part, input real t);
    if (t <= 0.0) return 0.0;
    return slewed(step, t) - (DOUBLET * step + DOUBLET_INPUT * input_part)
        * ($exp(-t / DOUBLET_TAU) - $exp(-t / TAU));
  endfunction

  // DEAD TIME AND THE SUMMING NODE'S KICK
  // Until the short opens, the OTA drives its current into it, so the output sits at -SHORT_GAIN
  // times the summing node: KICK vin before the plates land and -FEEDBACK target after. The OTA
  // starts to move DEAD_TIME + DWELL |vin| after ph2 rises, later for a larger input because the
  // kick has held it further into overdrive. If that is before the plates land, the output first
  // heads for -KICK vin / FEEDBACK.
  function automatic real held(input real since);
    return -SHORT_GAIN * (since < LANDING ? KICK * sampled : -FEEDBACK * target);
  endfunction

  function automatic real early_target();
    return -KICK * sampled / FEEDBACK;
  endfunction

  function automatic real output_now();
    real since, freed, released, landed;
    if (restarted) return origin + response(target - origin, input_part, $realtime - start);
    since = $realtime - rise;
    freed = DEAD_TIME + DWELL * (sampled < 0.0 ? -sampled : sampled);
    if (since <= freed) return held(since);
    released = held(freed);
    if (since <= LANDING) return released + slewed(early_target() - released, since - freed);
    landed = freed < LANDING ? released + slewed(early_target() - released, LANDING - freed) : released;
    return landed + response(target - landed, input_part, since - (freed > LANDING ? freed : LANDING));
  endfunction

  // AMPLIFY
  always @(posedge ph2) begin
    level = dac_level(up, dn);
    target = settled(level);
    input_part = 4.0 * sampled;
    rise = $realtime;
    restarted = 1'b0;
    while (ph2) begin
      vres = output_now();
      #(STEP);
    end
  end

  // SELECT CHANGED INSIDE PH2
  // A reset asserted inside ph2 sets mid code while the DAC switches are closed. The response then
  // restarts at once from the present output towards the new level, excited by the swing of the DAC
  // units.
  always @(up, dn)
    if (ph2 && dac_level(up, dn) != level) begin
      origin = output_now();
      input_part = -(dac_level(up, dn) - level) * VREF * (1.0 - DAC_ERROR);
      level = dac_level(up, dn);
      target = settled(level);
      start = $realtime;
      restarted = 1'b1;
      vres = origin;
    end

  // HOLD
  // The next stage samples on ph2 falling, which may land between two updates, so the held value
  // is computed at that instant.
  always @(negedge ph2) vres = output_now();

  // RESET
  always @(posedge ph1) vres = 0.0;

endmodule
