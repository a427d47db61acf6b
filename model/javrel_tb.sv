// Javrel model testbench

`timescale 1ns / 1ps

module javrel_tb;
  import javrel_measure::*;

  parameter real STEP = 2e-9;
  localparam real SOURCE_OHMS = 1e3;

  // Tolerances
  localparam real DC_TOLERANCE = 1e-4;       // DC gain against the equations, relative
  localparam real LOW_GAIN_DB = 0.01;        // DC gain and 50 kHz tone against gain_db 50
  localparam real HIGH_GAIN_DB = 0.05;       // 2 MHz tone against gain_db 2000
  localparam real FC_TOLERANCE = 1e-3;       // corner against an fc prediction, relative
  localparam real BOUNDARY_TOLERANCE = 5e-4; // coarse-boundary step against its prediction, of fc
  localparam real LARGEST_STEP = 0.025;      // step between adjacent codes, of fc

  int fine_codes [6] = '{0, 1, 15, 16, 30, 31};
  localparam real TONE_VOLTS = 0.2;
  localparam real TONE_SETTLE_NS = 40000.0;
  localparam real TONE_RECORD_NS = 20000.0;

  real inp = 0.9, inn = 0.9;
  real outp, outn, vcm;
  real ibias = 10e-6, vdd = 1.8, vss = 0.0;
  logic [2:0] trim_coarse = 3'b011;
  logic [4:0] trim_fine = 5'd0;

  int checks = 0, failures = 0;
  string first_failure = "";

  javrel #(.STEP(STEP), .SOURCE_OHMS(SOURCE_OHMS)) dut (
    .inp, .inn, .outp, .outn, .trim_coarse, .trim_fine, .ibias, .vcm, .vdd, .vss
  );

  `include "javrel_step.svh"

  // Report one check
  task automatic check(input bit ok, input string what);
    checks++;
    if (ok) begin
      $display("  ok    %s", what);
    end else begin
      $display("  miss  %s", what);
      failures++;
      if (first_failure == "") first_failure = what;
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit is_nan(input real value);
    return value != value;
  endfunction

  // DC gain from the state equations
  // At DC no current flows in the capacitors, so each integrator's inputs
  // balance at vg = -y/a0: sum g u + G y/a0 = 0. Solved from y4 back to vin.
  function automatic real dc_gain(input int code);
    real g, g_input, y1, y2, y3, y4;
    g = 1.0 / dut.r[code];
    g_input = 1.0 / (dut.r[code] / 2.0 + SOURCE_OHMS);
    y4 = 1.0;
    y3 = -y4 * (1.0 + 2.0 / dut.a0[4]);
    y2 = y4 - 2.0 * y3 / dut.a0[3];
    y1 = y3 - 2.0 * y2 / dut.a0[2];
    return g_input * y4 / (g * (y2 - y1) - (g_input + 2.0 * g) * y1 / dut.a0[1]);
  endfunction

  // Look up a gain prediction, NaN where the file has none
  function automatic real gain_prediction(input int khz);
    for (int n = 0; n < dut.gain_count; n++)
      if (dut.gain_khz[n] == khz) return dut.gain_db[n];
    return $sqrt(-1.0);
  endfunction

  // Drive a tone at one code from cleared states, and fit the output over whole periods
  task automatic measure_tone(input int code, input real frequency, output real gain, output string error);
    real samples[];
    real amplitude, start;
    int steps_per_sample, settle_samples, count;
    steps_per_sample = $rtoi(SAMPLE_NS / (STEP * 1e9) + 0.5);
    settle_samples = $rtoi(TONE_SETTLE_NS / SAMPLE_NS + 0.5);
    count = $rtoi(TONE_RECORD_NS / SAMPLE_NS + 0.5);
    samples = new[count];
    set_code(code);
    inp = vcm;
    inn = vcm;
    align();
    dut.clear();
    start = $realtime;
    for (int n = 0; n < settle_samples + count; n++) begin
      repeat (steps_per_sample) begin
        inp = vcm + TONE_VOLTS / 2.0 * $sin(2.0 * PI * frequency * ($realtime - start) * 1e-9);
        inn = 2.0 * vcm - inp;
        #(STEP * 1e9);
      end
      if (n >= settle_samples) samples[n - settle_samples] = outp - outn;
    end
    inp = vcm;
    inn = vcm;
    tone(samples, SAMPLE_NS * 1e-9, frequency, amplitude, error);
    gain = 20.0 * $log10(amplitude / TONE_VOLTS);
  endtask

  real fc [0:127];
  real samples[];
  real frequency, gain, predicted, step, predicted_step, largest;
  string error, path;
  int code, errors_before;

  initial begin
    if (!$value$plusargs("javrel_params=%s", path)) path = "(none)";
    $display("javrel_tb: parameters %s, step %g s", path, STEP);
    foreach (fc[t]) fc[t] = $sqrt(-1.0);
    #(STEP * 1e9);

    // Check vcm
    $display("vcm");
    check(magnitude(vcm - 0.9) < 1e-12, $sformatf("vcm %g V is (vdd + vss)/2", vcm));

    // Check the DC gain and the mid-code corner from one step
    $display("DC gain and corner at code 64");
    record_step(64, samples);
    gain = (samples[samples.size() - 1] - samples[0]) / STEP_VOLTS;
    check(magnitude(gain / dc_gain(64) - 1.0) <= DC_TOLERANCE,
          $sformatf("DC gain %.6f against %.6f from the equations (%g)", gain, dc_gain(64), DC_TOLERANCE));
    predicted = gain_prediction(50);
    check(magnitude(20.0 * $log10(gain) - predicted) <= LOW_GAIN_DB,
          $sformatf("DC gain %.4f dB against gain_db 50 %.4f dB (%g dB)", 20.0 * $log10(gain), predicted, LOW_GAIN_DB));

    // Measure the corners within each coarse segment
    $display("corners");
    for (int coarse = 0; coarse < 4; coarse++) begin
      foreach (fine_codes[n]) begin
        code = 32 * coarse + fine_codes[n];
        measure_corner(code, frequency, error);
        fc[code] = frequency;
        predicted = dut.fc_prediction[code];
        if (error != "") begin
          check(1'b0, $sformatf("code %0d corner: %s", code, error));
        end else if (is_nan(predicted)) begin
          $display("        code %0d fc %.2f Hz", code, frequency);
        end else begin
          check(magnitude(frequency / predicted - 1.0) <= FC_TOLERANCE,
                $sformatf("code %0d fc %.2f Hz against its prediction %.2f Hz (%g)", code, frequency, predicted, FC_TOLERANCE));
        end
      end
    end
    check(!is_nan(dut.fc_prediction[64]), "the file predicts fc 64");

    // Check that the corner rises within each segment, in steps of at most 2.5%
    $display("steps");
    largest = 0.0;
    for (int coarse = 0; coarse < 4; coarse++) begin
      for (int n = 1; n < 6; n++) begin
        code = 32 * coarse + fine_codes[n];
        step = fc[code] / fc[code - fine_codes[n] + fine_codes[n - 1]] - 1.0;
        check(step > 0.0, $sformatf("fc rises from code %0d to %0d by %.3f%%",
                                    code - fine_codes[n] + fine_codes[n - 1], code, 100.0 * step));
        if (fine_codes[n] == fine_codes[n - 1] + 1) largest = magnitude(step) > largest ? magnitude(step) : largest;
      end
    end

    // Check each coarse boundary against its prediction
    for (int boundary = 32; boundary < 128; boundary += 32) begin
      step = fc[boundary] / fc[boundary - 1] - 1.0;
      predicted_step = dut.fc_prediction[boundary] / dut.fc_prediction[boundary - 1] - 1.0;
      check(magnitude(step - predicted_step) <= BOUNDARY_TOLERANCE,
            $sformatf("step %0d to %0d %.3f%% against its prediction %.3f%% (%g%%)",
                      boundary - 1, boundary, 100.0 * step, 100.0 * predicted_step, 100.0 * BOUNDARY_TOLERANCE));
      largest = magnitude(step) > largest ? magnitude(step) : largest;
    end
    check(largest <= LARGEST_STEP, $sformatf("largest adjacent step measured %.3f%% (at most %g%%)",
                                             100.0 * largest, 100.0 * LARGEST_STEP));

    // Check the tones at mid code
    $display("tones at code 64");
    measure_tone(64, 50e3, gain, error);
    predicted = gain_prediction(50);
    check(error == "" && magnitude(gain - predicted) <= LOW_GAIN_DB,
          $sformatf("50 kHz gain %.4f dB against gain_db 50 %.4f dB (%g dB) %s", gain, predicted, LOW_GAIN_DB, error));
    measure_tone(64, 2e6, gain, error);
    predicted = gain_prediction(2000);
    check(error == "" && magnitude(gain - predicted) <= HIGH_GAIN_DB,
          $sformatf("2 MHz gain %.4f dB against gain_db 2000 %.4f dB (%g dB) %s", gain, predicted, HIGH_GAIN_DB, error));

    // Check that unknown trim pins give NaN and an error, and legal pins bring the outputs back
    $display("unknown trim pins");
    set_code(64);
    align();
    dut.clear();
    errors_before = dut.trim_errors;
    trim_coarse[1] = 1'bx;
    #(4 * STEP * 1e9);
    check(is_nan(outp) && is_nan(outn) && dut.trim_errors == errors_before + 1,
          $sformatf("X on trim_coarse[1]: outputs %g %g, %0d error", outp, outn, dut.trim_errors - errors_before));
    set_code(64);
    #(4 * STEP * 1e9);
    check(magnitude(outp - vcm) < 1e-9 && magnitude(outn - vcm) < 1e-9,
          $sformatf("legal pins again: outputs %g %g", outp, outn));
    errors_before = dut.trim_errors;
    trim_fine[2] = 1'bz;
    #(4 * STEP * 1e9);
    check(is_nan(outp) && is_nan(outn) && dut.trim_errors == errors_before + 1,
          $sformatf("Z on trim_fine[2]: outputs %g %g, %0d error", outp, outn, dut.trim_errors - errors_before));
    set_code(64);
    #(4 * STEP * 1e9);
    check(magnitude(outp - vcm) < 1e-9 && magnitude(outn - vcm) < 1e-9,
          $sformatf("legal pins again: outputs %g %g", outp, outn));

    // Give the verdict, failing with a status that make sees
    if (failures == 0) begin
      $display("PASS");
      $finish(0);
    end else begin
      $display("FAIL %0d of %0d checks, first: %s", failures, checks, first_failure);
      $finish_and_return(1);
    end
  end
endmodule
