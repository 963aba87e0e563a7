`timescale 1ns/1ps

module haucia #(
  parameter string PARAMS = "model/haucia_tt.params",
  parameter real STEP = 1.0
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
  localparam real VDD_MIN = 1.62;
  localparam real VDD_MAX = 1.98;
  localparam int NAMES = 46;

  real rx, alpha, beta, vos, vref, iu, idac_mid, iped;
  real buffer_gain, buffer_offset, f_core, f_buffer, t_wake, tau_wake;
  real rz [0:31];

  real k_core, k_buffer;
  real zp_state, zn_state;
  bit active, supply_reported, nan_reported;
  real t_enable;

  initial begin
    OUTP = 0.0;
    OUTN = 0.0;
    zp_state = 0.0;
    zn_state = 0.0;
    read_params();
    k_core = 1.0 - $exp(-2.0 * PI * f_core * STEP * 1e-9);
    k_buffer = 1.0 - $exp(-2.0 * PI * f_buffer * STEP * 1e-9);
  end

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
      13: return "tau_wake";
      default: return $sformatf("rz%0d", index - 14);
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
      13: tau_wake = value;
      default: rz[index - 14] = value;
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

    // values used as divisors or pole frequencies
    if (rx <= 0.0 || vref <= 0.0 || f_core <= 0.0 || f_buffer <= 0.0 || tau_wake <= 0.0 || t_wake < 0.0)
      $fatal(1, "haucia: %s: rx, vref, f_core, f_buffer and tau_wake must be positive, t_wake not negative", file);
    for (index = 0; index < 32; index++)
      if (rz[index] <= 0.0) $fatal(1, "haucia: %s: rz%0d must be positive", file, index);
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

  always @(EN, VDD) begin
    bit enabled, supply_ok;
    enabled = (EN === 1'b1);
    supply_ok = (VDD >= VDD_MIN && VDD <= VDD_MAX);
    if (enabled && !supply_ok && !supply_reported) begin
      $error("haucia: VDD = %g V is outside %g to %g V, outputs disabled", VDD, VDD_MIN, VDD_MAX);
      supply_reported = 1;
    end
    if (!enabled || supply_ok) supply_reported = 0;
    if (enabled && supply_ok && !active) t_enable = $realtime * 1e-9;
    active = enabled && supply_ok;
  end

  // static outputs
  function automatic real clamp(real value, real high);
    if (value < 0.0) return 0.0;
    if (value > high) return high;
    return value;
  endfunction

  task automatic static_outputs(output real outp, output real outn);
    real scale, ix, idac_p, idac_n, izp, izn, zp, zn;
    int gain_code, offset_code;
    gain_code = code_value({1'b0, G});
    offset_code = code_value(O);

    scale = VREF / vref;
    ix = beta * (INP - INN - vos) / rx;
    idac_p = scale * (offset_code * iu + idac_mid / 2.0);
    idac_n = scale * ((64 - offset_code) * iu - idac_mid / 2.0);
    izp = scale * iped + alpha * ix - idac_p;
    izn = scale * iped - alpha * ix - idac_n;
    zp = rz[gain_code] * izp;
    zn = rz[gain_code] * izn;
    outp = buffer_offset + buffer_gain * zp;
    outn = buffer_offset + buffer_gain * zn;
  endtask

  // time step
  initial forever begin
    real t, w, target_p, target_n;
    #(STEP);
    t = $realtime * 1e-9;

    if (!active || t < t_enable + t_wake) w = 0.0;
    else w = 1.0 - $exp(-(t - t_enable - t_wake) / tau_wake);

    target_p = 0.0;
    target_n = 0.0;
    if (active) begin
      static_outputs(target_p, target_n);
      // NaN slips through the clamp's comparisons, so it is replaced before clamping
      if (target_p != target_p || target_n != target_n) begin
        if (!nan_reported) $error("haucia: static output is NaN, outputs driven towards 0 V");
        nan_reported = 1;
        target_p = 0.0;
        target_n = 0.0;
      end else begin
        nan_reported = 0;
      end
      target_p = w * clamp(target_p, VDD);
      target_n = w * clamp(target_n, VDD);
    end

    zp_state += (target_p - zp_state) * k_core;
    zn_state += (target_n - zn_state) * k_core;
    OUTP += (zp_state - OUTP) * k_buffer;
    OUTN += (zn_state - OUTN) * k_buffer;
  end

endmodule
