`timescale 1ns/1ps

module haucia_tb;

  localparam real PI = 3.14159265358979323846;
  localparam real VCM = 0.95;

  real VDD, INP, INN, VREF, OUTP, OUTN;
  logic EN;
  logic [4:0] G;
  logic [5:0] O;

  haucia dut (.VDD, .EN, .INP, .INN, .VREF, .G, .O, .OUTP, .OUTN);

  int gain_codes [3] = '{0, 16, 31};
  int offset_codes [2] = '{40, 24};
  real vrefs [2] = '{0.5, 0.45};
  real steps [2] = '{0.010, -0.010};
  real supplies [2] = '{1.5, 2.1};

  int failures = 0;
  int nan_events = 0;

  // parameter file, read independently of the model
  string names [$];
  real values [$];

  function automatic real param(string name);
    int count = 0;
    real value;
    foreach (names[index])
      if (names[index] == name) begin
        count++;
        value = values[index];
      end
    if (count != 1) $fatal(1, "haucia_tb: parameter %s appears %0d times", name, count);
    return value;
  endfunction

  task automatic read_params();
    string file, line, name, extra;
    real value;
    int fd;
    file = "model/haucia_tt.params";
    void'($value$plusargs("params=%s", file));
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "haucia_tb: cannot open %s", file);
    while ($fgets(line, fd)) begin
      if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %f %s", name, value, extra) != 2)
        $fatal(1, "haucia_tb: cannot parse '%s' in %s", line, file);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(fd);
    $display("haucia_tb: %0d parameters from %s", names.size(), file);
  endtask

  // expectations
  function automatic real rz(int code);
    return param($sformatf("rz%0d", code));
  endfunction

  function automatic real gain_expected(int code);
    return 2.0 * rz(code) * param("alpha") * param("beta") * param("buffer_gain") / param("rx");
  endfunction

  function automatic real clamp(real value, real high);
    if (value < 0.0) return 0.0;
    if (value > high) return high;
    return value;
  endfunction

  task automatic static_expected(input real vin, input real vref, input real vdd, input int gain_code,
                                 input int offset_code, output real outp, output real outn);
    real scale, ix, pedestal, idac_p, idac_n, load;
    scale = vref / param("vref");
    ix = param("beta") * (vin - param("vos")) / param("rx");
    pedestal = scale * param("iped");
    idac_p = scale * (offset_code * param("iu") + param("idac_mid") / 2.0);
    idac_n = scale * ((64 - offset_code) * param("iu") - param("idac_mid") / 2.0);
    load = param("buffer_gain") * rz(gain_code);
    outp = clamp(param("buffer_offset") + load * (pedestal + param("alpha") * ix - idac_p), vdd);
    outn = clamp(param("buffer_offset") + load * (pedestal - param("alpha") * ix - idac_n), vdd);
  endtask

  function automatic real tau(string name);
    return 1.0 / (2.0 * PI * param(name));
  endfunction

  // step response of the two poles, t in s
  function automatic real two_pole_step(real t);
    real a = tau("f_core"), b = tau("f_buffer");
    return 1.0 - (a * $exp(-t / a) - b * $exp(-t / b)) / (a - b);
  endfunction

  // the wake ramp is a third pole starting t_wake after EN
  function automatic real wake_step(real t);
    real taus [3];
    real sum = 0.0;
    t -= param("t_wake");
    if (t <= 0.0) return 0.0;
    taus = '{param("tau_wake"), tau("f_core"), tau("f_buffer")};
    for (int i = 0; i < 3; i++) begin
      real term = taus[i] ** 2;
      for (int j = 0; j < 3; j++)
        if (j != i) term /= taus[i] - taus[j];
      sum += term * $exp(-t / taus[i]);
    end
    return 1.0 - sum;
  endfunction

  function automatic real two_pole_crossing(real level);
    real low = 0.0, high = 1e-3;
    repeat (80) begin
      real middle = (low + high) / 2.0;
      if (two_pole_step(middle) < level) low = middle;
      else high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  function automatic real f_3db();
    real fa2 = param("f_core") ** 2, fb2 = param("f_buffer") ** 2;
    real b = 1.0 / fa2 + 1.0 / fb2, a = 1.0 / (fa2 * fb2);
    return $sqrt((-b + $sqrt(b * b + 4.0 * a)) / (2.0 * a));
  endfunction

  // checks
  task automatic check(string label, bit ok, string detail);
    if (ok) $display("pass  %s: %s", label, detail);
    else begin
      $display("FAIL  %s: %s", label, detail);
      failures++;
    end
  endtask

  task automatic check_near(string label, real measured, real expected, real tolerance);
    check(label, measured == measured && (measured - expected <= tolerance) && (expected - measured <= tolerance),
          $sformatf("%.6e, expected %.6e within %.2e", measured, expected, tolerance));
  endtask

  task automatic check_relative(string label, real measured, real expected, real fraction);
    check_near(label, measured, expected, fraction * (expected < 0.0 ? -expected : expected));
  endtask

  task automatic check_settled(string label, real vin, real vref, real vdd, int gain_code, int offset_code,
                               real fraction);
    real outp, outn;
    static_expected(vin, vref, vdd, gain_code, offset_code, outp, outn);
    check_near({label, " outp"}, OUTP, outp, fraction * outp + 1e-6);
    check_near({label, " outn"}, OUTN, outn, fraction * outn + 1e-6);
  endtask

  task automatic check_zero(string label, real tolerance);
    check_near({label, " outp"}, OUTP, 0.0, tolerance);
    check_near({label, " outn"}, OUTN, 0.0, tolerance);
  endtask

  task automatic apply_input(real vin);
    INP = VCM + vin / 2.0;
    INN = VCM - vin / 2.0;
  endtask

  function automatic real diff();
    return OUTP - OUTN;
  endfunction

  always @(OUTP, OUTN)
    if (OUTP != OUTP || OUTN != OUTN) nan_events++;

  // stimulus runs half a step after the model's updates to avoid races
  initial begin
    real previous, step_from, step_to, level, t_start, t10, t90, frequency, period;
    real gain, out_high, out_low, delta, expected, in_phase, quadrature, amplitude, outp, outn;
    real vref, vin, vdd, phase;
    int samples, code, t_quarter;

    read_params();

    VDD = 1.8;
    VREF = 0.5;
    EN = 1'b0;
    G = 16;
    O = 32;
    apply_input(0.010);

    // power-up, disabled
    #0.5;
    check("power-up", OUTP == 0.0 && OUTN == 0.0, $sformatf("outp %g outn %g", OUTP, OUTN));
    #500;
    check("disabled at full scale", OUTP == 0.0 && OUTN == 0.0, $sformatf("outp %g outn %g", OUTP, OUTN));

    // wake-up
    EN = 1'b1;
    t_start = $realtime;
    static_expected(0.010, 0.5, 1.8, 16, 32, outp, outn);
    #(param("t_wake") * 1e9 - 1.0);
    check_zero("before t_wake", 1e-3);
    #(1.0 + 2.0 * param("tau_wake") * 1e9);
    level = wake_step(($realtime - t_start) * 1e-9);
    check_near("wake ramp outp", OUTP, level * outp, 0.02 * outp);
    check_near("wake ramp outn", OUTN, level * outn, 0.02 * outn);
    #(t_start + 3000.0 - $realtime);
    check_settled("3 us after EN", 0.010, 0.5, 1.8, 16, 32, 1e-3);
    check_settled("settled", 0.010, 0.5, 1.8, 16, 32, 1e-5);

    // gain codes
    foreach (gain_codes[index]) begin
      code = gain_codes[index];
      G = code;
      apply_input(0.005);
      #2000;
      out_high = diff();
      check_settled($sformatf("gain %0d at +5 mV", code), 0.005, 0.5, 1.8, code, 32, 1e-5);
      apply_input(-0.005);
      #2000;
      out_low = diff();
      gain = (out_high - out_low) / 0.010;
      check_relative($sformatf("gain at code %0d", code), gain, gain_expected(code), 1e-3);
    end

    // offset steps
    G = 16;
    apply_input(0.0);
    foreach (vrefs[index]) begin
      vref = vrefs[index];
      VREF = vref;
      O = 32;
      #2000;
      check_settled($sformatf("VREF %g V", vref), 0.0, vref, 1.8, 16, 32, 1e-5);
      previous = diff();
      foreach (offset_codes[step_index]) begin
        code = offset_codes[step_index];
        O = code;
        #2000;
        delta = diff() - previous;
        expected = -2.0 * param("buffer_gain") * rz(16) * (vref / param("vref")) * param("iu") * (code - 32);
        check($sformatf("offset 32 to %0d sign at VREF %g", code, vref), (delta < 0.0) == (code > 32),
              $sformatf("change %g V", delta));
        check_relative($sformatf("offset 32 to %0d at VREF %g", code, vref), delta, expected, 0.01);
      end
    end
    VREF = 0.5;
    O = 32;

    // unknown code bits count as 0
    G = 5'b1x000;
    O = 6'bz00000;
    #2000;
    check_settled("code bits x and z", 0.0, 0.5, 1.8, 16, 0, 1e-5);
    G = 16;
    O = 32;

    // input steps and bandwidth, early response checked where the two poles reach a quarter
    t_quarter = $rtoi(two_pole_crossing(0.25) * 1e9 + 0.5);
    foreach (steps[index]) begin
      vin = steps[index];
      apply_input(0.0);
      #2000;
      step_from = diff();
      static_expected(vin, 0.5, 1.8, 16, 32, outp, outn);
      step_to = outp - outn;
      apply_input(vin);
      t10 = -1.0;
      t90 = -1.0;
      previous = 0.0;
      for (int t = 1; t <= 3000; t++) begin
        #1;
        level = (diff() - step_from) / (step_to - step_from);
        if (t10 < 0.0 && level >= 0.1) t10 = t - (level - 0.1) / (level - previous);
        if (t90 < 0.0 && level >= 0.9) t90 = t - (level - 0.9) / (level - previous);
        if (t == t_quarter)
          check_relative($sformatf("step %g V at %0d ns", vin, t), level, two_pole_step(t * 1e-9), 0.05);
        previous = level;
      end
      check_settled($sformatf("step %g V settled", vin), vin, 0.5, 1.8, 16, 32, 1e-5);
      check_relative($sformatf("step %g V rise time 10-90%%", vin), (t90 - t10) * 1e-9,
                     two_pole_crossing(0.9) - two_pole_crossing(0.1), 0.02);
    end

    // sine at the -3 dB frequency of the two poles
    frequency = f_3db();
    period = 1e9 / frequency;
    apply_input(0.0);
    #2000;
    t_start = $realtime;
    in_phase = 0.0;
    quadrature = 0.0;
    samples = 0;
    fork
      while ($realtime - t_start < 12.0 * period) begin
        apply_input(1e-3 * $sin(2.0 * PI * frequency * ($realtime - t_start) * 1e-9));
        #1;
      end
      begin
        #(4.0 * period);
        repeat (4000) begin
          phase = 2.0 * PI * frequency * ($realtime - t_start) * 1e-9;
          in_phase += diff() * $sin(phase);
          quadrature += diff() * $cos(phase);
          samples++;
          #(8.0 * period / 4000.0);
        end
      end
    join
    amplitude = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / samples;
    check_relative($sformatf("amplitude at %.4g MHz", frequency * 1e-6), amplitude,
                   1e-3 * gain_expected(16) * $sqrt(0.5), 0.03);
    apply_input(0.010);
    #2000;

    // disable
    previous = diff();
    EN = 1'b0;
    #30;
    check_relative("fall 30 ns after EN low", diff() / previous, 1.0 - two_pole_step(30e-9), 0.05);
    #1500;
    check_zero("disabled", 1e-5);

    // EN unknown is low, and X to 1 is a rising edge
    EN = 1'b1;
    #3000;
    check_settled("enabled again", 0.010, 0.5, 1.8, 16, 32, 1e-5);
    EN = 1'bx;
    #1500;
    check_zero("EN x", 1e-5);
    EN = 1'b1;
    #(param("t_wake") * 1e9 - 1.0);
    check_zero("before t_wake from EN x", 1e-3);
    #(3001.0 - param("t_wake") * 1e9);
    check_settled("3 us after EN x to 1", 0.010, 0.5, 1.8, 16, 32, 1e-3);
    EN = 1'bz;
    #1500;
    check_zero("EN z", 1e-5);
    EN = 1'b1;
    #3000;

    // supply range
    foreach (supplies[index]) begin
      vdd = supplies[index];
      VDD = vdd;
      #1500;
      check_zero($sformatf("VDD %g V", vdd), 1e-5);
      VDD = 1.8;
      #3000;
      check_settled($sformatf("3 us after VDD %g V", vdd), 0.010, 0.5, 1.8, 16, 32, 1e-3);
    end
    VDD = 1.63;
    #2000;
    check_settled("VDD 1.63 V", 0.010, 0.5, 1.63, 16, 32, 1e-5);
    VDD = 1.8;

    // clipping
    G = 31;
    apply_input(0.1);
    #2000;
    check_settled("clipped at +100 mV", 0.1, 0.5, 1.8, 31, 32, 1e-5);
    check("clipped at the rails", OUTP <= 1.8 && OUTN >= 0.0, $sformatf("outp %g outn %g", OUTP, OUTN));
    G = 16;

    // NaN input
    INP = $bitstoreal(64'h7ff8000000000000);
    #1500;
    check_zero("NaN input", 1e-5);
    apply_input(0.010);
    #3000;
    check_settled("after NaN input", 0.010, 0.5, 1.8, 16, 32, 1e-5);

    check("no NaN on the outputs", nan_events == 0, $sformatf("%0d NaN events", nan_events));

    if (failures == 0) begin
      $display("model-test: PASS");
      $finish(0);
    end
    $display("model-test: FAIL (%0d checks)", failures);
    $fatal(1);
  end

endmodule
