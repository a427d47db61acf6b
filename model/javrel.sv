// Javrel real-number model
//
// The model leaves out:
// - noise
// - distortion, since every block is linear
// - start-up and the supply, as vdd only sets vcm and there is no supply rejection
// - the input common mode and its range
// - loading of vcm, which in the circuit is a divider of about 117 kOhm
// - the step that a code change gives while the circuit runs, as the new code takes effect at once

`timescale 1ns / 1ps

// One inverting integrator of the leapfrog, in differential quantities
//
// Each input u reaches the virtual ground vg through a conductance g. The bank
// current i_b lags the inputs by tau, flows through Rz and C to the op-amp
// output y, and the op-amp is one pole of gain a0 and bandwidth gbw:
//   tau di_b/dt = sum g (u - vg) - i_b
//   C dv_c/dt = -i_b,  vg = y - v_c + Rz i_b
//   tau_a dy/dt = -a0 vg - y,  tau_a = a0/(2 pi gbw)
// It takes one RK4 stage per change of stage (1 to 4), with inputs that hold
// the other integrators' outputs at the same stage point, over a step that the
// filter sets per code.
module javrel_integrator (
  input  int  stage,
  input  real step,
  input  real u1, g1,
  input  real u2, g2,
  input  real u3, g3,
  input  real a0, gbw, c, rz, tau,
  output real y,
  output real y_stage
);
  localparam real PI = 3.14159265358979323846;

  // States at the last step and at the stage point
  real i_b = 0.0, v_c = 0.0, y_state = 0.0;
  real i_s = 0.0, v_s = 0.0, y_s = 0.0;

  // Weighted slopes of the step so far
  real di_sum, dv_sum, dy_sum;

  // Slopes at the stage point
  real drive, current, vg;
  real di, dv, dy;

  // Terms that change only with the code or the parameters
  real g, bank_rate, charge_rate, gain_rate, loss_rate;
  real half_step, sixth_step, full_step, two = 2.0;
  always @(g1, g2, g3, tau, c, a0, gbw) begin
    g = g1 + g2 + g3;
    bank_rate = tau > 0.0 ? 1.0 / tau : 0.0;
    charge_rate = 1.0 / c;
    gain_rate = 2.0 * PI * gbw;
    loss_rate = gain_rate / a0;
  end

  initial begin
    y = 0.0;
    y_stage = 0.0;
  end

  // Advance one RK4 stage
  always @(stage) begin

    // Evaluate the state equations at the stage point
    drive = g1 * u1 + g2 * u2 + g3 * u3;
    if (tau > 0.0) begin
      vg = y_s - v_s + rz * i_s;
      di = (drive - vg * g - i_s) * bank_rate;
      current = i_s;
    end else begin
      // With no excess phase the bank current follows at once, so it is solved from vg
      current = (drive - (y_s - v_s) * g) / (1.0 + rz * g);
      vg = y_s - v_s + rz * current;
      di = 0.0;
    end
    dv = -current * charge_rate;
    dy = -gain_rate * vg - loss_rate * y_s;

    // Take the stage, over the step held for this RK4 step
    case (stage)
      1: begin
        half_step = step / 2.0;
        sixth_step = step / 6.0;
        full_step = step;
        di_sum = di;
        dv_sum = dv;
        dy_sum = dy;
        i_s = i_b + half_step * di;
        v_s = v_c + half_step * dv;
        y_s = y_state + half_step * dy;
      end
      2: begin
        di_sum += two * di;
        dv_sum += two * dv;
        dy_sum += two * dy;
        i_s = i_b + half_step * di;
        v_s = v_c + half_step * dv;
        y_s = y_state + half_step * dy;
      end
      3: begin
        di_sum += two * di;
        dv_sum += two * dv;
        dy_sum += two * dy;
        i_s = i_b + full_step * di;
        v_s = v_c + full_step * dv;
        y_s = y_state + full_step * dy;
      end
      4: begin
        i_b += sixth_step * (di_sum + di);
        v_c += sixth_step * (dv_sum + dv);
        y_state += sixth_step * (dy_sum + dy);
        i_s = i_b;
        v_s = v_c;
        y_s = y_state;
        y <= y_state;
      end
    endcase

    // Publish the stage point after every integrator has read the last one
    y_stage <= y_s;
  end

  // Clear the states, for a harness between codes
  task clear;
    i_b = 0.0;
    v_c = 0.0;
    y_state = 0.0;
    i_s = 0.0;
    v_s = 0.0;
    y_s = 0.0;
    y = 0.0;
    y_stage = 0.0;
  endtask
endmodule

// Filter with the top's pins
//
// The parameter file comes from +javrel_params=PATH, else from PARAMS. Every
// line that is not a '#' comment is 'name index value': a0, gbw, c and rz per
// integrator (1 to 4), r and tau per code (0 to 127), and the predictions fc
// per code and gain_db per frequency in kHz, which the model only keeps.
module javrel #(
  parameter string PARAMS = "",
  parameter real STEP = 2e-9,
  parameter real SOURCE_OHMS = 1e3
) (
  input  real        inp,
  input  real        inn,
  output real        outp,
  output real        outn,
  input  logic [2:0] trim_coarse,
  input  logic [4:0] trim_fine,
  input  real        ibias,
  output real        vcm,
  input  real        vdd,
  input  real        vss
);
  localparam int STAGES = 4;
  localparam int CODES = 128;
  localparam int GAINS = 16;
  localparam real PI = 3.14159265358979323846;
  localparam real QUARTER = STEP * 1e9 / 4.0;
  localparam int MOST_DIVISIONS = 4;

  // Parameters per integrator and per code
  real a0 [1:STAGES];
  real gbw [1:STAGES];
  real c [1:STAGES];
  real rz [1:STAGES];
  real r [0:CODES-1];
  real tau [0:CODES-1];

  // Predictions, NaN where the file has none
  real fc_prediction [0:CODES-1];

  // RK4 steps per model step at each code
  int divisions [0:CODES-1];
  int gain_count = 0;
  real gain_khz [0:GAINS-1];
  real gain_db [0:GAINS-1];

  string path;
  real nan;

  // Held for one whole step
  real vin = 0.0;
  real g_bank = 0.0, g_input = 0.0, tau_bank = 0.0;
  int code = 64;
  int stage = 0;
  int substep = 0;
  real quarter = QUARTER;
  real step_now = STEP;
  bit loaded = 1'b0;

  // Trim and supply state, with a count of trim errors for benches
  bit trim_legal = 1'b1;
  int trim_errors = 0;
  bit vdd_warned = 1'b0, ibias_warned = 1'b0;

  real y1, y2, y3, y4;
  real y1_stage, y2_stage, y3_stage, y4_stage;

  // Read the parameter file
  // Every value starts as NaN, which no legal line gives, so a NaN left at the
  // end is a missing line and one found on the way a repeated line.
  task automatic read_parameters(input string path);
    int file, number, count, index;
    string line, name, rest;
    real value;

    foreach (a0[k]) begin
      a0[k] = nan;
      gbw[k] = nan;
      c[k] = nan;
      rz[k] = nan;
    end
    foreach (r[t]) begin
      r[t] = nan;
      tau[t] = nan;
      fc_prediction[t] = nan;
    end

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "javrel: cannot open parameter file '%s'", path);
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      name = "";
      count = $sscanf(line, "%s %d %f %s", name, index, value, rest);
      if (count <= 0 || name.substr(0, 0) == "#") continue;

      // Refuse anything but 'name index value' with a known name and index
      if (count != 3 || value != value || value > 1e300 || value < -1e300)
        $fatal(1, "javrel: %s:%0d: garbled line: %s", path, number, line);
      if (name == "a0" || name == "gbw" || name == "c" || name == "rz") begin
        if (index < 1 || index > STAGES)
          $fatal(1, "javrel: %s:%0d: no integrator %0d: %s", path, number, index, line);
      end else if (name == "r" || name == "tau" || name == "fc") begin
        if (index < 0 || index >= CODES)
          $fatal(1, "javrel: %s:%0d: no code %0d: %s", path, number, index, line);
      end else if (name != "gain_db") begin
        $fatal(1, "javrel: %s:%0d: garbled line: %s", path, number, line);
      end

      // Store the value, refusing a repeat
      if (name == "a0") a0[index] = fresh(a0[index], value, number, line);
      else if (name == "gbw") gbw[index] = fresh(gbw[index], value, number, line);
      else if (name == "c") c[index] = fresh(c[index], value, number, line);
      else if (name == "rz") rz[index] = fresh(rz[index], value, number, line);
      else if (name == "r") r[index] = fresh(r[index], value, number, line);
      else if (name == "tau") tau[index] = fresh(tau[index], value, number, line);
      else if (name == "fc") fc_prediction[index] = fresh(fc_prediction[index], value, number, line);
      else begin
        for (int n = 0; n < gain_count; n++)
          if (gain_khz[n] == index) $fatal(1, "javrel: %s:%0d: repeated gain_db %0d", path, number, index);
        if (gain_count == GAINS) $fatal(1, "javrel: %s:%0d: more than %0d gains", path, number, GAINS);
        gain_khz[gain_count] = index;
        gain_db[gain_count] = value;
        gain_count++;
      end
    end
    $fclose(file);

    // Require every parameter, in range
    foreach (a0[k]) begin
      if (a0[k] != a0[k] || gbw[k] != gbw[k] || c[k] != c[k] || rz[k] != rz[k])
        $fatal(1, "javrel: %s: a0, gbw, c or rz missing for integrator %0d", path, k);
      if (a0[k] <= 0.0 || gbw[k] <= 0.0 || c[k] <= 0.0)
        $fatal(1, "javrel: %s: a0, gbw and c of integrator %0d must be positive", path, k);
    end
    foreach (r[t]) begin
      if (r[t] != r[t] || tau[t] != tau[t])
        $fatal(1, "javrel: %s: r or tau missing at code %0d", path, t);
      if (r[t] <= 0.0 || tau[t] < 0.0)
        $fatal(1, "javrel: %s: r must be positive and tau not negative at code %0d", path, t);
    end
  endtask

  // Return a new value for a slot that must still be empty
  function automatic real fresh(input real slot, input real value, input int number, input string line);
    if (slot == slot) $fatal(1, "javrel: %s:%0d: repeated line: %s", path, number, line);
    return value;
  endfunction

  // Divide the step where RK4 could not hold it stable
  // The fastest mode of each integrator is its bank current, at (1 + Rz G)/tau,
  // or its op-amp loop, at about 2 pi GBW. RK4 is stable to 2.78 times the step
  // on the real axis, and 2 leaves room for the coupling between the two. The
  // banks' lag falls to about 0.3 ns at the highest codes, so those codes take
  // the model step in 2 or 4 RK4 steps, and the others in one.
  task automatic check_step;
    real fastest, rate, g;
    for (int t = 0; t < CODES; t++) begin
      fastest = 0.0;
      for (int k = 1; k <= STAGES; k++) begin
        rate = 2.0 * PI * gbw[k] * (1.0 + 1.0 / a0[k]);
        if (rate > fastest) fastest = rate;
        g = k == 1 ? 1.0 / (r[t] / 2.0 + SOURCE_OHMS) + 2.0 / r[t] : 2.0 / r[t];
        rate = tau[t] > 0.0 ? (1.0 + rz[k] * g) / tau[t] : 0.0;
        if (rate > fastest) fastest = rate;
      end
      divisions[t] = 1;
      while (STEP / divisions[t] * fastest > 2.0 && divisions[t] < MOST_DIVISIONS) divisions[t] *= 2;
      if (STEP / divisions[t] * fastest > 2.0)
        $fatal(1, "javrel: step %g s is unstable at code %0d even in %0d parts, the smallest time constant in %s is %g s",
               STEP, t, MOST_DIVISIONS, path, 1.0 / fastest);
    end
    if (QUARTER * 1000.0 / MOST_DIVISIONS != $rtoi(QUARTER * 1000.0 / MOST_DIVISIONS + 0.5))
      $fatal(1, "javrel: step %g s is not a whole number of %0d ps", STEP, 4 * MOST_DIVISIONS);
  endtask

  // Load the parameters
  initial begin
    nan = $sqrt(-1.0);
    if (!$value$plusargs("javrel_params=%s", path)) path = PARAMS;
    if (path == "") $fatal(1, "javrel: no parameter file, give +javrel_params=PATH");
    read_parameters(path);
    check_step();
    quarter = QUARTER / divisions[code];
    step_now = STEP / divisions[code];
    loaded = 1'b1;
  end

  // Check the trim pins
  task automatic check_trim;
    if (^{trim_coarse, trim_fine} === 1'bx) begin
      $error("javrel: trim pins unknown (trim_coarse %b, trim_fine %b), outputs are NaN", trim_coarse, trim_fine);
      trim_legal = 1'b0;
      trim_errors++;
    end else begin
      trim_legal = 1'b1;
    end
  endtask

  // Check the supply and the bias current
  task automatic check_supply;
    if (vdd < 1.62 || vdd > 1.98) begin
      if (!vdd_warned) $warning("javrel: vdd %g V is outside 1.62 to 1.98 V", vdd);
      vdd_warned = 1'b1;
    end else begin
      vdd_warned = 1'b0;
    end
    if (ibias < 9e-6 || ibias > 11e-6) begin
      if (!ibias_warned) $warning("javrel: ibias %g A is outside 9 to 11 uA", ibias);
      ibias_warned = 1'b1;
    end else begin
      ibias_warned = 1'b0;
    end
  endtask

  // Check at start, once the bench has driven the pins, and on every change
  initial begin
    #(QUARTER / 2.0);
    check_trim();
    check_supply();
  end
  always @(trim_coarse, trim_fine) if ($realtime > 0) check_trim();
  always @(vdd, ibias) if ($realtime > 0) check_supply();

  // Trim index from the count of closed coarse switches and the fine word
  function automatic int code_of(input logic [2:0] coarse, input logic [4:0] fine);
    return 32 * (int'(coarse[0]) + int'(coarse[1]) + int'(coarse[2])) + int'(fine);
  endfunction

  // Step the RK4 stages, four to an RK4 step
  // The code, and with it the number of RK4 steps in a model step, changes only
  // at the end of a whole model step, so that model steps stay on multiples of
  // STEP for the benches.
  always begin
    wait (loaded);
    #(quarter);
    stage = stage % 4 + 1;
    if (stage == 4) begin
      substep++;
      if (substep >= divisions[code]) begin
        substep = 0;
        if (trim_legal) code = code_of(trim_coarse, trim_fine);
        quarter = QUARTER / divisions[code];
      end
    end
  end

  // Hold the input and the code for the next RK4 step
  // Taken at stage 4 by nonblocking assignment, so the integrators finish the
  // current step on the old values and start the next one on the new.
  always @(stage) if (stage == 4) begin
    vin <= inp - inn;
    step_now <= STEP / divisions[code];
    g_bank <= 1.0 / r[code];
    g_input <= 1.0 / (r[code] / 2.0 + SOURCE_OHMS);
    tau_bank <= tau[code];
  end

  // Leapfrog wiring, a minus sign being a crossed pair in the circuit
  javrel_integrator int1 (
    .stage, .step(step_now), .u1(vin), .g1(g_input), .u2(y1_stage), .g2(g_bank), .u3(-y2_stage), .g3(g_bank),
    .a0(a0[1]), .gbw(gbw[1]), .c(c[1]), .rz(rz[1]), .tau(tau_bank), .y(y1), .y_stage(y1_stage)
  );
  javrel_integrator int2 (
    .stage, .step(step_now), .u1(y1_stage), .g1(g_bank), .u2(-y3_stage), .g2(g_bank), .u3(0.0), .g3(0.0),
    .a0(a0[2]), .gbw(gbw[2]), .c(c[2]), .rz(rz[2]), .tau(tau_bank), .y(y2), .y_stage(y2_stage)
  );
  javrel_integrator int3 (
    .stage, .step(step_now), .u1(y2_stage), .g1(g_bank), .u2(-y4_stage), .g2(g_bank), .u3(0.0), .g3(0.0),
    .a0(a0[3]), .gbw(gbw[3]), .c(c[3]), .rz(rz[3]), .tau(tau_bank), .y(y3), .y_stage(y3_stage)
  );
  javrel_integrator int4 (
    .stage, .step(step_now), .u1(y3_stage), .g1(g_bank), .u2(y4_stage), .g2(g_bank), .u3(0.0), .g3(0.0),
    .a0(a0[4]), .gbw(gbw[4]), .c(c[4]), .rz(rz[4]), .tau(tau_bank), .y(y4), .y_stage(y4_stage)
  );

  // Outputs about vcm
  assign vcm = (vdd + vss) / 2.0;
  assign outp = trim_legal ? vcm + y4 / 2.0 : nan;
  assign outn = trim_legal ? vcm - y4 / 2.0 : nan;

  // Clear every state, for a harness between codes
  task clear;
    int1.clear();
    int2.clear();
    int3.clear();
    int4.clear();
  endtask
endmodule
