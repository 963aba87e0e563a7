`timescale 1ns/1ps

// a fine resolution by default, since the runner reads static values
module haucia_run #(
  parameter real RESOLUTION = 1e-6
);

  real vdd, vin, vcm, vref, enable_ns, sample_ns;
  string trace;
  int trace_fd;
  int gain_code, offset_code;

  real VDD, INP, INN, VREF, OUTP, OUTN;
  logic EN;
  logic [4:0] G;
  logic [5:0] O;

  haucia #(.RESOLUTION(RESOLUTION)) dut (.VDD, .EN, .INP, .INN, .VREF, .G, .O, .OUTP, .OUTN);

  function automatic bit is_finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  task automatic real_arg(string name, inout real value);
    string text, extra;
    if (!$value$plusargs({name, "=%s"}, text)) return;
    if ($sscanf(text, "%f %s", value, extra) != 1 || !is_finite(value))
      $fatal(1, "haucia_run: +%s=%s is not a number", name, text);
  endtask

  task automatic int_arg(string name, inout int value, input int low, input int high);
    string text, extra;
    if (!$value$plusargs({name, "=%s"}, text)) return;
    if ($sscanf(text, "%d %s", value, extra) != 1)
      $fatal(1, "haucia_run: +%s=%s is not an integer", name, text);
    if (value < low || value > high)
      $fatal(1, "haucia_run: +%s=%0d is outside %0d to %0d", name, value, low, high);
  endtask

  task automatic check_range(string name, real value, real low, real high);
    if (value < low || value > high)
      $fatal(1, "haucia_run: +%s=%g is outside %g to %g", name, value, low, high);
  endtask

  initial begin
    string file;

    gain_code = 16;
    offset_code = 32;
    vin = 0.010;
    vcm = 0.95;
    vref = 0.5;
    vdd = 1.8;
    enable_ns = 1000.0;
    sample_ns = 4000.0;

    if (!$value$plusargs("params=%s", file)) $fatal(1, "haucia_run: +params=FILE is required");
    int_arg("gain", gain_code, 0, 31);
    int_arg("offset", offset_code, 0, 63);
    real_arg("vin", vin);
    real_arg("vcm", vcm);
    real_arg("vref", vref);
    real_arg("vdd", vdd);
    real_arg("enable", enable_ns);
    real_arg("sample", sample_ns);
    check_range("vdd", vdd, 0.0, 3.6);
    check_range("vin", vin, -1.0, 1.0);
    check_range("vcm", vcm, 0.0, vdd);
    check_range("vref", vref, 0.0, vdd);
    check_range("enable", enable_ns, 0.0, 1e9);
    check_range("sample", sample_ns, 0.0, 1e9);
    trace = "";
    void'($value$plusargs("trace=%s", trace));

    VDD = vdd;
    VREF = vref;
    INP = vcm + vin / 2.0;
    INN = vcm - vin / 2.0;
    G = gain_code;
    O = offset_code;
    EN = 1'b0;

    fork
      begin
        #(enable_ns);
        EN = 1'b1;
      end
      // outputs every nanosecond up to the sample, for the wake's timing
      if (trace != "") begin
        trace_fd = $fopen(trace, "w");
        if (trace_fd == 0) $fatal(1, "haucia_run: cannot write %s", trace);
        $fdisplay(trace_fd, "time outp outn");
        #0.001;
        while ($realtime < sample_ns) begin
          $fdisplay(trace_fd, "%.6e %.9e %.9e", $realtime * 1e-9, OUTP, OUTN);
          #1;
        end
        $fclose(trace_fd);
      end
      begin
        // read 1 ps late so that the model's update at the sample time is always included
        #(sample_ns + 0.001);
        $display("out = %.9e", OUTP - OUTN);
        $display("outp = %.9e", OUTP);
        $display("outn = %.9e", OUTN);
        $finish(0);
      end
    join
  end

endmodule
