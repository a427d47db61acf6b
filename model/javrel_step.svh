// Step response of the model at one code
//
// Included in a bench module that imports javrel_measure, holds the model as
// dut, drives its pins from the variables inp, inn, trim_coarse and
// trim_fine, and has the model's STEP.

  localparam real SAMPLE_NS = 10.0;
  localparam real STEP_VOLTS = 0.2;

  // The record grows by 1 us until its last tenth moves by under 1e-5 of the
  // step, from 8 us up to 100 us, which keeps the truncation error of the
  // corner near 1e-5.
  localparam int CHUNK_SAMPLES = 100;
  localparam int MIN_SAMPLES = 801;
  localparam int MAX_SAMPLES = 10001;
  localparam real SETTLED = 1e-5;

  // Set the trim pins to a code, with the coarse word as a thermometer
  task automatic set_code(input int code);
    trim_coarse = 3'b111 >> (3 - code / 32);
    trim_fine = code % 32;
  endtask

  // Wait to a point between two RK4 stages, where the model is still
  // A model step holds up to four RK4 steps, so stages fall on multiples of
  // STEP/16.
  task automatic align;
    #(STEP * 1e9 - $realtime % (STEP * 1e9) + STEP * 1e9 / 32.0);
  endtask

  // Record the differential step response at one code from cleared states
  task automatic record_step(input int code, output real samples[]);
    real record[];
    int count;
    record = new[MAX_SAMPLES];
    set_code(code);
    inp = vcm;
    inn = vcm;
    align();
    dut.clear();
    #(4 * STEP * 1e9);

    // Step the input just after the first sample
    record[0] = outp - outn;
    inp = vcm + STEP_VOLTS / 2.0;
    inn = vcm - STEP_VOLTS / 2.0;
    count = 1;
    do begin
      repeat (CHUNK_SAMPLES) begin
        #(SAMPLE_NS);
        record[count] = outp - outn;
        count++;
      end
      samples = new[count];
      foreach (samples[n]) samples[n] = record[n];
    end while (count < MAX_SAMPLES && !(count >= MIN_SAMPLES && tail_motion(samples) <= SETTLED));
  endtask

  // Measure the corner at one code
  task automatic measure_corner(input int code, output real frequency, output string error);
    real samples[];
    record_step(code, samples);
    corner(samples, SAMPLE_NS * 1e-9, frequency, error);
  endtask
