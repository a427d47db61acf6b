// Corner sweep of the model

`timescale 1ns / 1ps

module javrel_sweep;
  import javrel_measure::*;

  parameter real STEP = 2e-9;

  real inp = 0.9, inn = 0.9;
  real outp, outn, vcm;
  real ibias = 10e-6, vdd = 1.8, vss = 0.0;
  logic [2:0] trim_coarse = 3'b011;
  logic [4:0] trim_fine = 5'd0;
  int first, last;
  real frequency;
  string error;

  javrel #(.STEP(STEP)) dut (
    .inp, .inn, .outp, .outn, .trim_coarse, .trim_fine, .ibias, .vcm, .vdd, .vss
  );

  `include "javrel_step.svh"

  // Measure every code of the slice, clearing the model between codes
  initial begin
    if (!$value$plusargs("first=%d", first)) first = 0;
    if (!$value$plusargs("last=%d", last)) last = 127;
    if (first < 0 || last > 127 || first > last) $fatal(1, "javrel_sweep: bad code range %0d to %0d", first, last);
    #1;
    for (int code = first; code <= last; code++) begin
      measure_corner(code, frequency, error);
      if (error != "") $fatal(1, "javrel_sweep: code %0d: %s", code, error);
      $display("fc %0d %.9e", code, frequency);
    end
    $finish(0);
  end
endmodule
