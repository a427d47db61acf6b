// Magnitude response of the model at one code

`timescale 1ns / 1ps

module javrel_response;
  import javrel_measure::*;

  parameter real STEP = 2e-9;
  localparam int POINTS_PER_DECADE = 20;

  real inp = 0.9, inn = 0.9;
  real outp, outn, vcm;
  real ibias = 10e-6, vdd = 1.8, vss = 0.0;
  logic [2:0] trim_coarse = 3'b011;
  logic [4:0] trim_fine = 5'd0;
  int code;
  real samples[];
  real frequency, gain;

  javrel #(.STEP(STEP)) dut (
    .inp, .inn, .outp, .outn, .trim_coarse, .trim_fine, .ibias, .vcm, .vdd, .vss
  );

  `include "javrel_step.svh"

  // Print the gain from the step response's DFT, 10 kHz to 10 MHz
  initial begin
    if (!$value$plusargs("code=%d", code) || code < 0 || code > 127)
      $fatal(1, "javrel_response: give +code=0..127");
    #1;
    record_step(code, samples);
    for (int n = 0; n <= 3 * POINTS_PER_DECADE; n++) begin
      frequency = 1e4 * 10.0 ** (real'(n) / POINTS_PER_DECADE);
      gain = step_gain(samples, SAMPLE_NS * 1e-9, frequency) / STEP_VOLTS;
      if (!(gain > 0.0)) $fatal(1, "javrel_response: no gain at %g Hz", frequency);
      $display("gain %.6e %.6f", frequency, 20.0 * $log10(gain));
    end
    $finish(0);
  end
endmodule
