// Testbench of the stage model: amplify phases read at three instants, or a long record through the encoder.
`timescale 1ns / 1ps

module model_tb #(
    parameter real VREF          = 0.8,
    parameter real GAIN_ERROR    = 0.0,
    parameter real DAC_ERROR     = 0.0,
    parameter real OFFSET        = 0.0,
    parameter real CUBIC         = 0.0,
    parameter real FEEDBACK      = 0.17,
    parameter real KICK          = 0.0,
    parameter real LANDING       = 0.4,
    parameter real DEAD_TIME     = 0.3,
    parameter real DWELL         = 0.0,
    parameter real SHORT_GAIN    = 0.0,
    parameter real SLEW          = 0.5,
    parameter real TAU           = 1.5,
    parameter real DOUBLET       = 0.0,
    parameter real DOUBLET_TAU   = 10.0,
    parameter real DOUBLET_INPUT = 0.0,
    parameter real OFFSET1       = 0.0,
    parameter real OFFSET2       = 0.0,
    parameter real OFFSET3       = 0.0,
    parameter real OFFSET4       = 0.0,
    parameter real OFFSET5       = 0.0,
    parameter real OFFSET6       = 0.0,
    parameter real STEP          = 0.01
);

  localparam real PERIOD = 50.0;
  localparam real PH2_RISE = 25.5;
  localparam real PH2_FALL = 45.5;
  localparam real SELECT = 24.1;  // DAC select from the file, 0.1 ns after clk as from the encoder

  logic ph1 = 1'b1, ph1e = 1'b1, ph2 = 1'b0, clk = 1'b0, rst_n = 1'b0;
  logic [5:0] therm;
  logic [2:0] code, encoder_up, encoder_dn, file_up = 3'b000, file_dn = 3'b000, up, dn;
  logic from_file = 1'b0;
  real vin = 0.0;
  real vres;

  arnstage_model #(
      .VREF(VREF), .GAIN_ERROR(GAIN_ERROR), .DAC_ERROR(DAC_ERROR), .OFFSET(OFFSET), .CUBIC(CUBIC),
      .FEEDBACK(FEEDBACK), .KICK(KICK), .LANDING(LANDING), .DEAD_TIME(DEAD_TIME), .DWELL(DWELL),
      .SHORT_GAIN(SHORT_GAIN), .SLEW(SLEW),
      .TAU(TAU), .DOUBLET(DOUBLET), .DOUBLET_TAU(DOUBLET_TAU), .DOUBLET_INPUT(DOUBLET_INPUT), .OFFSET1(OFFSET1), .OFFSET2(OFFSET2), .OFFSET3(OFFSET3),
      .OFFSET4(OFFSET4), .OFFSET5(OFFSET5), .OFFSET6(OFFSET6), .STEP(STEP)
  ) dut (
      .ph1(ph1), .ph1e(ph1e), .ph2(ph2), .vin(vin), .up(up), .dn(dn), .therm(therm), .vres(vres)
  );

  encoder logic_block (
      .clk(clk), .rst_n(rst_n), .therm(therm), .code(code), .up(encoder_up), .dn(encoder_dn)
  );

  assign up = from_file ? file_up : encoder_up;
  assign dn = from_file ? file_dn : encoder_dn;

  // STANDARD PHASES
  always begin
    ph1 = 1'b1;
    ph1e = 1'b1;
    #22.0 ph1e = 1'b0;
    #0.5 ph1 = 1'b0;
    #1.5 clk = 1'b1;
    #1.5 ph2 = 1'b1;
    #20.0 ph2 = 1'b0;
    #1.0 clk = 1'b0;
    #3.5;
  end

  // RUNS
  // +steps=FILE: each line holds vin (V), up and dn (0 .. 7), and the residue is read STEP / 2
  // after the model's update at 5, 10 and 20 ns. +input=FILE: each line is one input sample, and
  // the encoder's code and the residue held at ph2 falling are printed.
  string path;
  integer file, count, cycle;
  real level, at5, at10, at20;
  integer up_bits, dn_bits;

  initial begin
    #10.0 rst_n = 1'b1;
    #(PERIOD - 10.0);
    cycle = 0;
    if ($value$plusargs("steps=%s", path)) begin
      from_file = 1'b1;
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "ERROR: cannot open %s", path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%f %d %d\n", level, up_bits, dn_bits);
        if (count != 3) $fatal(1, "ERROR: line %0d of %s is not 'vin up dn'", cycle + 1, path);
        vin = level;
        #SELECT file_up = up_bits[2:0];
        file_dn = dn_bits[2:0];
        #(PH2_RISE - SELECT + 5.0 + STEP / 2) at5 = vres;
        #5.0 at10 = vres;
        #10.0 at20 = vres;
        $display("step %0d %.9e %.9e %.9e", cycle, at5, at10, at20);
        #(PERIOD - PH2_RISE - 20.0 - STEP / 2);
        cycle = cycle + 1;
      end
    end else if ($value$plusargs("input=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "ERROR: cannot open %s", path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%f\n", level);
        if (count != 1) $fatal(1, "ERROR: line %0d of %s is not a number", cycle + 1, path);
        vin = level;
        #(PH2_FALL + STEP / 2);
        $display("sample %0d %0d %.9e", cycle, code, vres);
        #(PERIOD - PH2_FALL - STEP / 2);
        cycle = cycle + 1;
      end
    end else begin
      $fatal(1, "ERROR: give +steps=FILE or +input=FILE");
    end
    $finish;
  end

endmodule
