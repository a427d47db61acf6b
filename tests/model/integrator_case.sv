// One integrator of the model alone, for a known answer

`timescale 1ns / 1ps

module integrator_case;
  import javrel_measure::*;

  // An op-amp this fast needs a short step, 2.5 times the op-amp loop's time constant at most
  localparam real STEP = 0.1e-9;
  localparam real SAMPLE_NS = 10.0;
  localparam real RECORD_NS = 20000.0;
  localparam real STEP_VOLTS = 0.1;

  real r_in, r_f, c, tau, rz, a0, gbw;
  real vin = 0.0;
  real y, y_stage;
  int stage = 0;
  real samples[];
  real frequency;
  string error;

  // Own output fed back through R_f, input through R_in
  javrel_integrator dut (
    .stage, .step(STEP), .u1(vin), .g1(1.0 / r_in), .u2(y_stage), .g2(1.0 / r_f), .u3(0.0), .g3(0.0),
    .a0, .gbw, .c, .rz, .tau, .y, .y_stage
  );

  // Step the RK4 stages as the model does
  always #(STEP * 1e9 / 4.0) stage = stage % 4 + 1;

  initial begin
    if (!$value$plusargs("r_in=%f", r_in)) r_in = 50e3;
    if (!$value$plusargs("r_f=%f", r_f)) r_f = 50e3;
    if (!$value$plusargs("c=%f", c)) c = 10e-12;
    if (!$value$plusargs("tau=%f", tau)) tau = 0.0;
    if (!$value$plusargs("rz=%f", rz)) rz = 0.0;
    if (!$value$plusargs("a0=%f", a0)) a0 = 1e6;
    if (!$value$plusargs("gbw=%f", gbw)) gbw = 2e9;
    $display("integrator R_in %g, R_f %g, C %g, tau %g, Rz %g, A0 %g, GBW %g", r_in, r_f, c, tau, rz, a0, gbw);

    // Record the step response between two stages
    samples = new[$rtoi(RECORD_NS / SAMPLE_NS) + 1];
    #(STEP * 1e9 / 8.0);
    samples[0] = y;
    vin = STEP_VOLTS;
    for (int n = 1; n < samples.size(); n++) begin
      #(SAMPLE_NS);
      samples[n] = y;
    end

    $display("dc %.9e", (samples[samples.size() - 1] - samples[0]) / STEP_VOLTS);
    corner(samples, SAMPLE_NS * 1e-9, frequency, error);
    if (error == "") $display("fc %.9e", frequency);
    else $display("error %s", error);
    $finish(0);
  end
endmodule
