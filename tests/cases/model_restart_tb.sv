// Select change inside ph2: the model must restart its response from its present output.
`timescale 1ns / 1ps

module model_restart_tb #(
    parameter real CHANGE = 10.005  // select change after ph2 rises, between two updates (ns)
);

  logic ph1 = 1'b1, ph1e = 1'b1, ph2 = 1'b0;
  logic [2:0] up = 3'b001, dn = 3'b000;
  logic [5:0] therm;
  real vin = 0.1;
  real vres;

  // Same as KNOWN in tests/test_model.py, without static errors
  arnstage_model #(
      .FEEDBACK(0.17), .KICK(0.3), .LANDING(0.4), .DEAD_TIME(0.6), .DWELL(0.3), .SHORT_GAIN(0.1), .SLEW(0.55),
      .TAU(1.4), .DOUBLET(0.2), .DOUBLET_TAU(0.7), .DOUBLET_INPUT(0.005)
  ) dut (
      .ph1(ph1), .ph1e(ph1e), .ph2(ph2), .vin(vin), .up(up), .dn(dn), .therm(therm), .vres(vres)
  );

  initial begin
    #22.0 ph1e = 1'b0;
    #0.5 ph1 = 1'b0;
    #3.0 ph2 = 1'b1;
    #(CHANGE) up = 3'b000;
    #0.001 $display("restart %.9e", vres);
    #(20.0 - CHANGE - 0.001) ph2 = 1'b0;
    #0.001 $display("held %.9e", vres);
    $finish;
  end

endmodule
