`timescale 1ns/1ps

module haucia #(
  parameter string PARAMS = "model/haucia_tt.params",
  parameter real RESOLUTION = 1e-3,
  parameter real VREF_LOW = 0.475,
  parameter real VREF_HIGH = 0.525
) (
  input real VDD,
  input logic EN,
  input real INP,
  input real INN,
  input real VREF,
  input logic [4:0] G,
  input logic [5:0] O,
  output real OUTP,
  output real OUTN
);

  localparam real PI = 3.14159265358979323846;
  localparam real VDD_LOW = 1.62;
  localparam real VDD_HIGH = 1.98;
  localparam real VCM_LOW = 0.9;
  localparam real VCM_HIGH = 1.0;
  localparam real STEP_MIN = 5.0;
  localparam real STEP_MAX = 50.0;
  localparam real GRID = 2.0;
  localparam int NAMES = 52;

  real rx, alpha, beta, vos, vref, iu, idac_mid, iped;
  real buffer_gain, buffer_offset, f_core, f_buffer;
  real t_wake, f_wake, zeta_wake, v_bump, t_bump, w_bump, out_low, out_high;
  real rz [0:31];

  // time constants and wake shape in ns
  real tau_core, tau_buffer, delay, omega, damping, omega_ringing, bump_start, bump_end;
  real pole_ratio, faster, spread_limit, ringing_ratio, envelope_gain, bump_centre, bump_rate;
  bit equal_poles;

  // wake shape and its envelope on a grid after the delay; system functions are slow in Icarus
  real wake_rise [], wake_envelope [];
  int wake_count;

  // each side's target, the two poles' distances from it at t_ref, and the target clamped to the swing
  real target_p, target_n, core_p, core_n, buffer_p, buffer_n, level_p, level_n;
  real t_ref, t_enable;
  bit active, waking, moving, pending, ranges_due;
  bit supply_reported, vcm_reported, vref_reported, nan_reported;
  int warnings = 0;

  // parameter file
  function automatic string param_name(int index);
    case (index)
      0: return "rx";
      1: return "alpha";
      2: return "beta";
      3: return "vos";
      4: return "vref";
      5: return "iu";
      6: return "idac_mid";
      7: return "iped";
      8: return "buffer_gain";
      9: return "buffer_offset";
      10: return "f_core";
      11: return "f_buffer";
      12: return "t_wake";
      13: return "f_wake";
      14: return "zeta_wake";
      15: return "v_bump";
      16: return "t_bump";
      17: return "w_bump";
      18: return "out_low";
      19: return "out_high";
      default: return $sformatf("rz%0d", index - 20);
    endcase
  endfunction

  function automatic int param_index(string name);
    for (int index = 0; index < NAMES; index++)
      if (param_name(index) == name) return index;
    return -1;
  endfunction

  task automatic store_param(int index, real value);
    case (index)
      0: rx = value;
      1: alpha = value;
      2: beta = value;
      3: vos = value;
      4: vref = value;
      5: iu = value;
      6: idac_mid = value;
      7: iped = value;
      8: buffer_gain = value;
      9: buffer_offset = value;
      10: f_core = value;
      11: f_buffer = value;
      12: t_wake = value;
      13: f_wake = value;
      14: zeta_wake = value;
      15: v_bump = value;
      16: t_bump = value;
      17: w_bump = value;
      18: out_low = value;
      19: out_high = value;
      default: rz[index - 20] = value;
    endcase
  endtask

  function automatic bit is_finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  task automatic read_params();
    string file, line, name, extra;
    real value;
    int fd, index, count, line_number;
    bit seen [NAMES];

    file = PARAMS;
    void'($value$plusargs("params=%s", file));
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "haucia: cannot open parameter file %s", file);

    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      if ($sscanf(line, "%s", name) != 1) continue;
      if (name.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count != 2 || !is_finite(value))
        $fatal(1, "haucia: %s line %0d: cannot parse '%s'", file, line_number, line);
      index = param_index(name);
      if (index < 0)
        $fatal(1, "haucia: %s line %0d: unknown parameter %s", file, line_number, name);
      if (seen[index])
        $fatal(1, "haucia: %s line %0d: duplicate parameter %s", file, line_number, name);
      seen[index] = 1;
      store_param(index, value);
    end
    $fclose(fd);

    for (index = 0; index < NAMES; index++)
      if (!seen[index]) $fatal(1, "haucia: %s: missing parameter %s", file, param_name(index));

    // values used as divisors, pole frequencies or shapes
    if (rx <= 0.0 || vref <= 0.0 || f_core <= 0.0 || f_buffer <= 0.0 || f_wake <= 0.0)
      $fatal(1, "haucia: %s: rx, vref, f_core, f_buffer and f_wake must be positive", file);
    if (t_wake < 0.0 || v_bump < 0.0 || t_bump < 0.0 || w_bump < 0.0)
      $fatal(1, "haucia: %s: t_wake, v_bump, t_bump and w_bump must not be negative", file);
    if (zeta_wake <= 0.0 || zeta_wake >= 1.0)
      $fatal(1, "haucia: %s: zeta_wake must lie between 0 and 1", file);
    if (out_low >= out_high)
      $fatal(1, "haucia: %s: out_low must lie below out_high", file);
    for (index = 0; index < 32; index++)
      if (rz[index] <= 0.0) $fatal(1, "haucia: %s: rz%0d must be positive", file, index);

    tau_core = 1e9 / (2.0 * PI * f_core);
    tau_buffer = 1e9 / (2.0 * PI * f_buffer);
    delay = t_wake * 1e9;
    omega = 2.0 * PI * f_wake * 1e-9;
    damping = zeta_wake * omega;
    omega_ringing = omega * $sqrt(1.0 - zeta_wake * zeta_wake);
    bump_start = (t_bump - w_bump / 2.0) * 1e9;
    bump_end = (t_bump + w_bump / 2.0) * 1e9;

    // constants of the responses
    equal_poles = tau_core - tau_buffer <= 1e-9 * tau_core && tau_buffer - tau_core <= 1e-9 * tau_core;
    pole_ratio = equal_poles ? 0.0 : tau_core / (tau_core - tau_buffer);
    faster = tau_core < tau_buffer ? tau_core : tau_buffer;
    spread_limit = equal_poles ? 1e30 : (pole_ratio < 0.0 ? -pole_ratio : pole_ratio);
    ringing_ratio = damping / omega_ringing;
    envelope_gain = omega / omega_ringing;
    bump_centre = t_bump * 1e9;
    bump_rate = w_bump > 0.0 ? 2.0 * PI / (w_bump * 1e9) : 0.0;
    wake_grid();
  endtask

  task automatic wake_grid();
    real decay, turn_cos, turn_sin, phase_cos, phase_sin, fade, size, next_cos;
    int count;
    size = out_high > -out_low ? out_high : -out_low;
    if (size < RESOLUTION) size = RESOLUTION;
    count = $rtoi($ln(envelope_gain * size * 8.0 / RESOLUTION) / (damping * GRID)) + 2;
    if (count < 2) count = 2;
    if (count > 1000000) $fatal(1, "haucia: the wake takes over %g ns to settle", 1e6 * GRID);
    wake_count = count;
    wake_rise = new[count];
    wake_envelope = new[count];
    decay = $exp(-damping * GRID);
    turn_cos = $cos(omega_ringing * GRID);
    turn_sin = $sin(omega_ringing * GRID);
    phase_cos = 1.0;
    phase_sin = 0.0;
    fade = 1.0;
    for (int index = 0; index < count; index++) begin
      wake_rise[index] = 1.0 - fade * (phase_cos + ringing_ratio * phase_sin);
      wake_envelope[index] = fade * envelope_gain;
      next_cos = phase_cos * turn_cos - phase_sin * turn_sin;
      phase_sin = phase_sin * turn_cos + phase_cos * turn_sin;
      phase_cos = next_cos;
      fade = fade * decay;
    end
    wake_envelope[count - 1] = 0.0;
    wake_rise[count - 1] = 1.0;
  endtask

  // control inputs
  function automatic int code_value(logic [5:0] bits);
    int value = 0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (bits[bit_index] === 1'b1) value += 1 << bit_index;
    return value;
  endfunction

  always @(G)
    if ($isunknown(G)) $warning("haucia: gain code %b has unknown bits, taken as 0", G);

  always @(O)
    if ($isunknown(O)) $warning("haucia: offset code %b has unknown bits, taken as 0", O);

  always @(VDD, EN, INP, INN, VREF, G, O) pending = 1;

  // static outputs
  function real clamp(real value, real low, real high);
    if (value < low) return low;
    if (value > high) return high;
    return value;
  endfunction

  task automatic static_outputs(output real outp, output real outn);
    real scale, ix, idac_p, idac_n, izp, izn;
    int gain_code, offset_code;
    gain_code = code_value({1'b0, G});
    offset_code = code_value(O);

    scale = VREF / vref;
    ix = beta * (INP - INN - vos) / rx;
    idac_p = scale * (offset_code * iu + idac_mid / 2.0);
    idac_n = scale * ((64 - offset_code) * iu - idac_mid / 2.0);
    izp = scale * iped + alpha * ix - idac_p;
    izn = scale * iped - alpha * ix - idac_n;
    outp = buffer_offset + buffer_gain * rz[gain_code] * izp;
    outn = buffer_offset + buffer_gain * rz[gain_code] * izn;
  endtask

  task automatic new_targets();
    real outp, outn;
    static_outputs(outp, outn);
    target_p = outp;
    target_n = outn;
    level_p = clamp(outp, out_low, out_high);
    level_n = clamp(outn, out_low, out_high);
    // NaN slips through the clamp's comparisons, so it is replaced here
    if (outp != outp || outn != outn) begin
      if (!nan_reported) $error("haucia: static output is NaN, outputs driven to 0 V");
      nan_reported = 1;
      target_p = 0.0;
      target_n = 0.0;
      level_p = 0.0;
      level_n = 0.0;
    end else begin
      nan_reported = 0;
    end
  endtask

  // Both outputs at t in ns, and a bound, falling with time, on how far they have still to move.
  // Every real variable read costs a VPI call in Icarus, so this is written for few reads.
  real elapsed, core_decay, buffer_decay, mix, spread, since, after, shape, envelope, lift, fraction;
  real value_p, value_n, size_p, size_n;
  int index;

  task evaluate(real t, output real outp, output real outn, output real left);
    left = 0.0;
    if (moving) begin
      elapsed = t - t_ref;
      core_decay = $exp(-elapsed / tau_core);
      buffer_decay = $exp(-elapsed / tau_buffer);
      mix = equal_poles ? elapsed / tau_core * core_decay : pole_ratio * (core_decay - buffer_decay);
      value_p = target_p + buffer_p * buffer_decay + core_p * mix;
      value_n = target_n + buffer_n * buffer_decay + core_n * mix;
      spread = elapsed / faster + 1.0;
      if (spread > spread_limit) spread = spread_limit;
      size_p = (buffer_p < 0.0 ? -buffer_p : buffer_p) + (core_p < 0.0 ? -core_p : core_p) * spread;
      size_n = (buffer_n < 0.0 ? -buffer_n : buffer_n) + (core_n < 0.0 ? -core_n : core_n) * spread;
      left = (size_p > size_n ? size_p : size_n) * (core_decay > buffer_decay ? core_decay : buffer_decay);
      if (!active) begin
        outp = value_p;
        outn = value_n;
        return;
      end
      value_p = value_p < out_low ? out_low : (value_p > out_high ? out_high : value_p);
      value_n = value_n < out_low ? out_low : (value_n > out_high ? out_high : value_n);
    end else if (active) begin
      value_p = level_p;
      value_n = level_n;
    end else begin
      outp = 0.0;
      outn = 0.0;
      return;
    end

    if (!waking) begin
      outp = value_p;
      outn = value_n;
      return;
    end
    since = t - t_enable;
    after = since - delay;
    if (after <= 0.0) begin
      shape = 0.0;
      envelope = 1.0;
    end else begin
      // rounding down, without a system function
      index = int'(after / GRID - 0.5);
      if (index < 0) index = 0;
      if (index >= wake_count - 1) begin
        shape = 1.0;
        envelope = 0.0;
      end else begin
        fraction = after / GRID - index;
        shape = wake_rise[index] + fraction * (wake_rise[index + 1] - wake_rise[index]);
        envelope = wake_envelope[index];
      end
    end
    lift = 0.0;
    if (since > bump_start && since < bump_end) begin
      lift = v_bump * 0.5 * (1.0 + $cos(bump_rate * (since - bump_centre)));
      envelope = 1.0;
    end else if (since <= bump_start && v_bump > 0.0) begin
      envelope = 1.0;
    end
    outp = shape * value_p + lift;
    outn = shape * value_n + lift;
    if (envelope * out_high > left) left = envelope * out_high;
  endtask

  // state changes at an input event
  task automatic take_inputs(real t);
    bit enabled, supply_ok, now_active;
    real outp, outn, left, core_value_p, core_value_n;
    enabled = (EN === 1'b1);
    supply_ok = (VDD >= VDD_LOW && VDD <= VDD_HIGH);
    now_active = enabled && supply_ok;

    if (enabled && !supply_ok && !supply_reported) begin
      $warning("haucia: VDD = %g V is outside %g to %g V, outputs disabled", VDD, VDD_LOW, VDD_HIGH);
      warnings++;
      supply_reported = 1;
    end
    if (!enabled || supply_ok) supply_reported = 0;

    if (now_active && !active) begin
      // the wake shape starts from 0 V, whatever the outputs held
      new_targets();
      core_p = 0.0;
      core_n = 0.0;
      buffer_p = 0.0;
      buffer_n = 0.0;
      moving = 0;
      t_enable = t;
      waking = 1;
      ranges_due = 1;
    end else if (!now_active && active) begin
      // the outputs fall from where they are, through both poles
      evaluate(t, outp, outn, left);
      target_p = 0.0;
      target_n = 0.0;
      core_p = outp;
      core_n = outn;
      buffer_p = outp;
      buffer_n = outn;
      moving = 1;
      waking = 0;
    end else begin
      // the buffer pole restarts where it is, unclamped, and the core pole where its own decay left it
      active = 0;
      evaluate(t, outp, outn, left);
      core_value_p = target_p;
      core_value_n = target_n;
      if (moving) begin
        core_value_p = core_value_p + core_p * $exp(-(t - t_ref) / tau_core);
        core_value_n = core_value_n + core_n * $exp(-(t - t_ref) / tau_core);
      end else begin
        outp = target_p;
        outn = target_n;
      end
      if (now_active) new_targets();
      core_p = core_value_p - target_p;
      core_n = core_value_n - target_n;
      buffer_p = outp - target_p;
      buffer_n = outn - target_n;
      moving = 1;
      ranges_due = 1;
    end
    t_ref = t;
    active = now_active;
  endtask

  // input ranges, once the output depends on them
  task check_ranges(real t);
    real common;
    if (!active || !ranges_due || t - t_enable < delay) return;
    ranges_due = 0;
    common = (INP + INN) / 2.0;
    if (!(common >= VCM_LOW && common <= VCM_HIGH)) begin
      if (!vcm_reported) begin
        $warning("haucia: input common mode %g V is outside %g to %g V", common, VCM_LOW, VCM_HIGH);
        warnings++;
      end
      vcm_reported = 1;
    end else vcm_reported = 0;
    if (!(VREF >= VREF_LOW && VREF <= VREF_HIGH)) begin
      if (!vref_reported) begin
        $warning("haucia: VREF = %g V is outside %g to %g V", VREF, VREF_LOW, VREF_HIGH);
        warnings++;
      end
      vref_reported = 1;
    end else vref_reported = 0;
  endtask

  // The step grows at most twofold and is sized so that each update moves the outputs by about the
  // resolution. It lands on the corners of the wake shape.
  function real next_step(real t, real step, real change);
    real next, since;
    next = change > 0.0 ? step * RESOLUTION / change : STEP_MAX;
    if (next > 2.0 * step) next = 2.0 * step;
    if (next < STEP_MIN) next = STEP_MIN;
    if (next > STEP_MAX) next = STEP_MAX;
    // corners closer than the time precision are passed over, since a zero delay would not advance
    if (waking) begin
      since = t - t_enable;
      if (since < delay - 0.01 && delay - since < next) next = delay - since;
      if (since < bump_start - 0.01 && bump_start - since < next) next = bump_start - since;
      if (since < bump_end - 0.01 && bump_end - since < next) next = bump_end - since;
    end
    return next;
  endfunction

  initial begin
    real now, step, outp, outn, left, change;
    OUTP = 0.0;
    OUTN = 0.0;
    target_p = 0.0;
    target_n = 0.0;
    t_ref = 0.0;
    read_params();
    pending = 1;
    step = 0.0;

    forever begin
      if (!pending) begin
        if (step > 0.0) begin
          fork
            #(step);
            wait (pending);
          join_any
          disable fork;
        end else begin
          wait (pending);
        end
      end
      now = $realtime;
      if (pending) begin
        pending = 0;
        take_inputs(now);
        step = 0.0;
      end
      check_ranges(now);

      evaluate(now, outp, outn, left);
      if (left < RESOLUTION / 8.0) begin
        // settled: the final values, and no update until the next input event
        moving = 0;
        waking = 0;
        OUTP = active ? level_p : 0.0;
        OUTN = active ? level_n : 0.0;
        step = 0.0;
      end else begin
        change = outp > OUTP ? outp - OUTP : OUTP - outp;
        if (outn - OUTN > change) change = outn - OUTN;
        if (OUTN - outn > change) change = OUTN - outn;
        OUTP = outp;
        OUTN = outn;
        step = next_step(now, step > 0.0 ? step : STEP_MIN / 2.0, change);
      end
    end
  end

endmodule
