// Measurements on sampled responses

package javrel_measure;
  localparam real PI = 3.14159265358979323846;

  // Magnitude of the DFT of the first difference of a step response
  // At a frequency well below the sample rate this is |H(f)| times the step,
  // and at f = 0 it is the step response's whole change.
  function automatic real step_gain(input real samples[], input real interval, input real frequency);
    real angle, turn_re, turn_im, phase_re, phase_im, next_re, sum_re, sum_im, difference;
    angle = 2.0 * PI * frequency * interval;
    turn_re = $cos(angle);
    turn_im = -$sin(angle);
    phase_re = 1.0;
    phase_im = 0.0;
    sum_re = 0.0;
    sum_im = 0.0;

    // Rotate the phasor by multiplication, with a fresh one every 1024 samples to bound rounding
    for (int n = 1; n < samples.size(); n++) begin
      if (n % 1024 == 0) begin
        phase_re = $cos(angle * n);
        phase_im = -$sin(angle * n);
      end else begin
        next_re = phase_re * turn_re - phase_im * turn_im;
        phase_im = phase_re * turn_im + phase_im * turn_re;
        phase_re = next_re;
      end
      difference = samples[n] - samples[n - 1];
      sum_re += difference * phase_re;
      sum_im += difference * phase_im;
    end
    return $sqrt(sum_re * sum_re + sum_im * sum_im);
  endfunction

  // Motion of the last tenth of a record, as a fraction of its whole change
  function automatic real tail_motion(input real samples[]);
    real motion, change;
    int count;
    count = samples.size();
    motion = 0.0;
    for (int n = count - count / 10; n < count; n++)
      motion += samples[n] > samples[n - 1] ? samples[n] - samples[n - 1] : samples[n - 1] - samples[n];
    change = samples[count - 1] - samples[0];
    return motion / (change < 0.0 ? -change : change);
  endfunction

  // -3 dB frequency of a step response against its DC gain
  // The response must have settled, its last tenth moving by at most 1e-4 of
  // the step. The search doubles from 1 kHz to the first frequency below the
  // target, then bisects. A response that does not fall by 3 dB below half
  // the sample rate has no corner. Failure leaves frequency NaN and says why
  // in error, which is empty on success.
  task automatic corner(input real samples[], input real interval, output real frequency, output string error);
    real dc, target, low, high, middle;
    int count;
    count = samples.size();
    frequency = $sqrt(-1.0);
    error = "";
    if (count < 20) begin
      error = $sformatf("only %0d samples", count);
      return;
    end

    // Check the DC gain and the settling
    dc = samples[count - 1] - samples[0];
    if (dc == 0.0 || dc != dc) begin
      error = "no step in the response";
      return;
    end
    if (!(tail_motion(samples) <= 1e-4)) begin
      error = $sformatf("response not settled, its last tenth moves by %g of the step", tail_motion(samples));
      return;
    end

    // Bracket the first crossing
    target = (dc < 0.0 ? -dc : dc) / $sqrt(2.0);
    low = 1e3;
    if (step_gain(samples, interval, low) < target) begin
      error = "response already 3 dB down at 1 kHz";
      return;
    end
    high = 2.0 * low;
    while (step_gain(samples, interval, high) >= target) begin
      low = high;
      high = 2.0 * low;
      if (high > 0.5 / interval) begin
        error = $sformatf("response does not fall by 3 dB below %g Hz", 0.5 / interval);
        return;
      end
    end

    // Bisect to 1e-7
    while (high - low > 1e-7 * low) begin
      middle = $sqrt(low * high);
      if (step_gain(samples, interval, middle) < target) high = middle;
      else low = middle;
    end
    frequency = $sqrt(low * high);
  endtask

  // Amplitude of one tone over whole periods
  // Over whole periods the least-squares fit of an offset and a tone is the
  // DFT at the tone, since the terms are orthogonal there. A record that is
  // not a whole number of periods fails with amplitude NaN.
  task automatic tone(input real samples[], input real interval, input real frequency,
                      output real amplitude, output string error);
    real periods, angle, sum_re, sum_im, mean;
    int count;
    count = samples.size();
    amplitude = $sqrt(-1.0);
    error = "";
    periods = count * interval * frequency;
    if (count < 4 || periods < 0.5 || periods - $floor(periods + 0.5) > 1e-6 || $floor(periods + 0.5) - periods > 1e-6) begin
      error = $sformatf("%0d samples of %g s are %g periods of %g Hz, not a whole number", count, interval, periods, frequency);
      return;
    end
    mean = 0.0;
    foreach (samples[n]) mean += samples[n];
    mean /= count;
    sum_re = 0.0;
    sum_im = 0.0;
    foreach (samples[n]) begin
      angle = 2.0 * PI * frequency * interval * n;
      sum_re += (samples[n] - mean) * $cos(angle);
      sum_im -= (samples[n] - mean) * $sin(angle);
    end
    amplitude = 2.0 / count * $sqrt(sum_re * sum_re + sum_im * sum_im);
  endtask
endpackage
