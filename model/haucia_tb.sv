`timescale 1ns/1ps

module haucia_tb;

  localparam real VCM = 0.95;

  real VDD, INP, INN, VREF, OUTP, OUTN, RECORD_P, RECORD_N;
  logic EN, RECORD_EN;
  logic [4:0] G;
  logic [5:0] O;

  // precise outputs for the checks, and a second copy at the default resolution for the update count
  haucia #(.PARAMS("tests/cases/model_round.params"), .RESOLUTION(1e-6)) dut (
    .VDD, .EN, .INP, .INN, .VREF, .G, .O, .OUTP, .OUTN);
  haucia #(.PARAMS("tests/cases/model_round.params")) record (
    .VDD, .EN(RECORD_EN), .INP, .INN, .VREF, .G, .O, .OUTP(RECORD_P), .OUTN(RECORD_N));

  int failures = 0;
  int nan_events = 0;
  int record_events = 0;

  always @(OUTP, OUTN)
    if (OUTP != OUTP || OUTN != OUTN) nan_events++;

  always @(RECORD_P, RECORD_N) record_events++;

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
          $sformatf("%.6f V, expected %.6f within %.1e", measured, expected, tolerance));
  endtask

  task automatic check_outputs(string label, real outp, real outn, real tolerance);
    check_near({label, " outp"}, OUTP, outp, tolerance);
    check_near({label, " outn"}, OUTN, outn, tolerance);
  endtask

  // the model's response at this instant, whatever its update times
  task automatic check_response(string label, real outp, real outn, real tolerance);
    real p, n, left;
    dut.evaluate($realtime, p, n, left);
    check_near({label, " outp"}, p, outp, tolerance);
    check_near({label, " outn"}, n, outn, tolerance);
  endtask

  task automatic apply_input(real vin, real common = VCM);
    INP = common + vin / 2.0;
    INN = common - vin / 2.0;
  endtask

  task automatic set_codes(int gain, int offset);
    G = gain;
    O = offset;
  endtask

  // Expected outputs, worked out by hand from tests/cases/model_round.params:
  // outp = 1 mV + RZ (VREF/0.5 (8 uA - O 0.1 uA) + (vin - 0.2 mV) / 4 kohm), RZ = 64 kohm + G 1 kohm,
  // outn = 1 mV + RZ (VREF/0.5 (8 uA - (64 - O) 0.1 uA) - (vin - 0.2 mV) / 4 kohm).
  // One-hot codes and the mixed pairs give every two code bits different values in some case.
  localparam int CASES = 18;
  int gains [CASES] = '{0, 1, 2, 4, 8, 16, 16, 16, 16, 16, 16, 16, 16, 5, 10, 19, 31, 16};
  int offsets [CASES] = '{32, 32, 32, 32, 32, 32, 0, 1, 2, 4, 8, 16, 32, 50, 17, 10, 63, 40};
  real inputs [CASES] = '{0.01, 0.01, 0.01, 0.01, 0.01, 0.01, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.01, -0.01, -0.01, 0.01, 0.0};
  real references [CASES] = '{0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.45};
  real expected_p [CASES] = '{0.465, 0.47225, 0.4795, 0.494, 0.523, 0.581, 0.637, 0.629, 0.621, 0.605, 0.573, 0.509, 0.381, 0.37705, 0.2785, 0.37035, 0.39525, 0.285};
  real expected_n [CASES] = '{0.1514, 0.15375, 0.1561, 0.1608, 0.1702, 0.189, 0.133, 0.141, 0.149, 0.165, 0.197, 0.261, 0.389, 0.28735, 0.4339, 0.42845, 0.51875, 0.4082};

  int events_before;
  int warnings_before;
  real t_start, t_half, difference;

  initial begin
    VDD = 1.8;
    VREF = 0.5;
    EN = 1'b0;
    RECORD_EN = 1'b0;
    set_codes(16, 32);
    apply_input(0.010);

    // power-up, disabled
    #0.5;
    check_outputs("power-up", 0.0, 0.0, 0.0);
    #500;
    check_outputs("disabled at full scale", 0.0, 0.0, 0.0);

    // wake: the lift of both outputs, the delay, the 50% point, the peak and the final values
    EN = 1'b1;
    t_start = $realtime;
    #100;
    check_outputs("100 ns after EN", 0.0, 0.0, 1e-9);
    #150;
    check_response("lift half way up", 0.5, 0.5, 1e-4);
    #50;
    check_response("lift at its top", 1.0, 1.0, 1e-4);
    #150;
    check_outputs("450 ns after EN", 0.0, 0.0, 1e-9);
    t_half = -1.0;
    while ($realtime - t_start < 1000.0) begin
      #0.25;
      if (t_half < 0.0 && OUTP - OUTN >= 0.196) t_half = $realtime - t_start;
    end
    check_near("time to half the output (ns, 500 + 205.95)", t_half, 705.95, 5.5);
    #(t_start + 1077.35 - $realtime);
    check_response("first peak, 16.3% over", 0.67572, 0.21981, 2e-4);
    check_outputs("first peak, as updated", 0.67572, 0.21981, 2e-3);
    #(t_start + 5000.0 - $realtime);
    check_outputs("5 us after EN", 0.581, 0.189, 2e-6);

    // static outputs at every case
    for (int index = 0; index < CASES; index++) begin
      set_codes(gains[index], offsets[index]);
      apply_input(inputs[index]);
      VREF = references[index];
      #2000;
      check_outputs($sformatf("gain %0d offset %0d at %g mV, VREF %g V", gains[index], offsets[index],
                              inputs[index] * 1e3, references[index]), expected_p[index], expected_n[index], 5e-6);
    end
    VREF = 0.5;

    // unknown code bits count as 0
    set_codes(16, 32);
    apply_input(0.0);
    G = 5'b1x000;
    O = 6'bz00000;
    #2000;
    check_outputs("code bits x and z", 0.637, 0.133, 5e-6);
    set_codes(16, 32);

    // clamps at the measured swing
    set_codes(31, 32);
    apply_input(0.1);
    #2000;
    check_outputs("clamped at +100 mV", 0.9, 0.05, 1e-9);
    apply_input(-0.1);
    #2000;
    check_outputs("clamped at -100 mV", 0.05, 0.9, 1e-9);

    // a step through both poles, 2 and 8 MHz
    set_codes(16, 32);
    apply_input(0.010);
    #2000;
    apply_input(0.0);
    #50;
    check_response("50 ns into a -10 mV step", 0.517863, 0.252137, 1e-5);
    #2000;
    check_outputs("after the step", 0.381, 0.389, 5e-6);

    // disable, and no update while disabled
    apply_input(0.010);
    #2000;
    EN = 1'b0;
    #30;
    check_response("30 ns after EN falls", 0.488491, 0.158907, 1e-5);
    #1500;
    check_outputs("disabled", 0.0, 0.0, 0.0);

    // EN unknown is low, and X to 1 is a rising edge
    EN = 1'b1;
    #5000;
    check_outputs("enabled again", 0.581, 0.189, 2e-6);
    EN = 1'bx;
    #1500;
    check_outputs("EN x", 0.0, 0.0, 0.0);
    EN = 1'b1;
    #499;
    check_outputs("before the delay from EN x", 0.0, 0.0, 1e-9);
    #4501;
    check_outputs("5 us after EN x to 1", 0.581, 0.189, 2e-6);
    EN = 1'bz;
    #1500;
    check_outputs("EN z", 0.0, 0.0, 0.0);
    EN = 1'b1;
    #5000;

    // ranges of the supply, the input common mode and VREF
    warnings_before = dut.warnings;
    VDD = 1.5;
    #1500;
    check_outputs("VDD 1.5 V", 0.0, 0.0, 0.0);
    check("VDD 1.5 V warned", dut.warnings == warnings_before + 1, $sformatf("%0d warnings", dut.warnings - warnings_before));
    VDD = 2.1;
    #1500;
    check("VDD 2.1 V warned once with 1.5 V", dut.warnings == warnings_before + 1,
          $sformatf("%0d warnings", dut.warnings - warnings_before));
    VDD = 1.63;
    #5000;
    check_outputs("VDD 1.63 V", 0.581, 0.189, 2e-6);
    VDD = 1.8;
    warnings_before = dut.warnings;
    apply_input(0.010, 0.85);
    #100;
    check("input common mode 0.85 V warned", dut.warnings == warnings_before + 1,
          $sformatf("%0d warnings", dut.warnings - warnings_before));
    apply_input(0.010, 1.05);
    #100;
    check("input common mode 1.05 V not warned twice", dut.warnings == warnings_before + 1,
          $sformatf("%0d warnings", dut.warnings - warnings_before));
    apply_input(0.010, 1.0);
    #100;
    apply_input(0.010, 1.05);
    #100;
    check("input common mode 1.05 V warned after a return to range", dut.warnings == warnings_before + 2,
          $sformatf("%0d warnings", dut.warnings - warnings_before));
    apply_input(0.010, 0.9);
    #100;
    check("input common mode 0.9 V in range", dut.warnings == warnings_before + 2,
          $sformatf("%0d warnings", dut.warnings - warnings_before));
    VREF = 0.53;
    #100;
    check("VREF 0.53 V warned", dut.warnings == warnings_before + 3,
          $sformatf("%0d warnings", dut.warnings - warnings_before));
    VREF = 0.475;
    #100;
    check("VREF 0.475 V in range", dut.warnings == warnings_before + 3,
          $sformatf("%0d warnings", dut.warnings - warnings_before));
    VREF = 0.5;
    apply_input(0.010);

    // the range warnings wait for the wake delay, so a bridge rising with EN is not reported
    EN = 1'b0;
    apply_input(0.0, 0.0);
    #2000;
    warnings_before = dut.warnings;
    EN = 1'b1;
    #10;
    apply_input(0.010);
    #5000;
    check("no warning while the bridge rises with EN", dut.warnings == warnings_before,
          $sformatf("%0d warnings", dut.warnings - warnings_before));

    // NaN input
    INP = $bitstoreal(64'h7ff8000000000000);
    #1500;
    check_outputs("NaN input", 0.0, 0.0, 1e-9);
    apply_input(0.010);
    #2000;
    check_outputs("after NaN input", 0.581, 0.189, 2e-6);
    check("no NaN on the outputs", nan_events == 0, $sformatf("%0d NaN events", nan_events));

    // 1 ms of record at the default resolution: a conversion every 10 us, each read 3 us after EN
    EN = 1'b0;
    #2000;
    events_before = record_events;
    #100000;
    check("no update in 100 us disabled", record_events == events_before,
          $sformatf("%0d output events", record_events - events_before));
    RECORD_EN = 1'b1;
    #10000;
    events_before = record_events;
    #100000;
    check("no update in 100 us enabled at constant inputs", record_events == events_before,
          $sformatf("%0d output events", record_events - events_before));
    RECORD_EN = 1'b0;
    #10000;
    events_before = record_events;
    difference = 0.0;
    repeat (100) begin
      RECORD_EN = 1'b1;
      #3000;
      if (RECORD_P - 0.581 > difference) difference = RECORD_P - 0.581;
      if (0.581 - RECORD_P > difference) difference = 0.581 - RECORD_P;
      #200;
      RECORD_EN = 1'b0;
      #6800;
    end
    check("100 conversions in 1 ms, under 400 output events each", record_events - events_before < 40000,
          $sformatf("%0d output events", record_events - events_before));
    check_near("largest difference 3 us after EN at 1 mV resolution", difference, 0.0, 1.5e-3);

    if (failures == 0) begin
      $display("model-test: PASS");
      $finish(0);
    end
    $display("model-test: FAIL (%0d checks)", failures);
    $fatal(1);
  end

endmodule
