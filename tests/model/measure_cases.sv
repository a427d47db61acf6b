// Known answers for the corner and tone measurements

`timescale 1ns / 1ps

module measure_cases;
  import javrel_measure::*;

  localparam real PI = 3.14159265358979323846;
  localparam real INTERVAL = 10e-9;

  real samples[];
  real frequency, amplitude;
  string error;

  // Print one corner result for the test to judge
  task automatic report_corner(input string name);
    corner(samples, INTERVAL, frequency, error);
    if (error == "") $display("case %s fc %.9e", name, frequency);
    else $display("case %s error %s", name, error);
  endtask

  task automatic report_tone(input string name, input real tone_frequency);
    tone(samples, INTERVAL, tone_frequency, amplitude, error);
    if (error == "") $display("case %s amplitude %.9e", name, amplitude);
    else $display("case %s error %s", name, error);
  endtask

  // Sample a first-order RC step response
  task automatic rc_step(input real time_constant, input real duration, input real height);
    samples = new[$rtoi(duration / INTERVAL) + 1];
    foreach (samples[n]) samples[n] = height * (1.0 - $exp(-n * INTERVAL / time_constant));
  endtask

  // Sample a second-order Butterworth step response, corner f0
  task automatic butterworth_step(input real f0, input real duration);
    real w0, zeta, wd, t;
    w0 = 2.0 * PI * f0;
    zeta = 1.0 / $sqrt(2.0);
    wd = w0 * $sqrt(1.0 - zeta * zeta);
    samples = new[$rtoi(duration / INTERVAL) + 1];
    foreach (samples[n]) begin
      t = n * INTERVAL;
      samples[n] = 1.0 - $exp(-zeta * w0 * t) * ($cos(wd * t) + zeta / $sqrt(1.0 - zeta * zeta) * $sin(wd * t));
    end
  endtask

  initial begin
    // Corners with known answers
    rc_step(1e-6, 20e-6, 1.0);
    report_corner("rc_1us");
    rc_step(2e-6, 40e-6, 0.5);
    report_corner("rc_2us");
    rc_step(1e-6, 20e-6, -0.3);
    report_corner("rc_1us_falling");
    butterworth_step(300e3, 20e-6);
    report_corner("butterworth_300k");
    butterworth_step(600e3, 20e-6);
    report_corner("butterworth_600k");

    // Responses with no corner
    samples = new[2001];
    foreach (samples[n]) samples[n] = n == 0 ? 0.0 : 1.0;
    report_corner("flat");
    rc_step(20e-6, 20e-6, 1.0);
    report_corner("unsettled");
    samples = new[2001];
    foreach (samples[n]) samples[n] = 0.25;
    report_corner("no_step");
    samples = new[5];
    foreach (samples[n]) samples[n] = n;
    report_corner("too_short");

    // Tones over whole periods and not
    samples = new[4000];
    foreach (samples[n]) samples[n] = 0.1 + 0.3 * $sin(2.0 * PI * 50e3 * n * INTERVAL + 0.7);
    report_tone("tone_50k", 50e3);
    samples = new[1000];
    foreach (samples[n]) samples[n] = -0.2 + 1.5e-3 * $cos(2.0 * PI * 2e6 * n * INTERVAL);
    report_tone("tone_2m", 2e6);
    samples = new[3900];
    foreach (samples[n]) samples[n] = 0.3 * $sin(2.0 * PI * 50e3 * n * INTERVAL);
    report_tone("tone_partial", 50e3);
    $finish(0);
  end
endmodule
