`timescale 1ns / 1ps

module model_bench;

  real  stop, clock_start, release_time, input_step, amplitude, frequency;
  int   mode_value, trim_up_value, trim_dn_value;
  string input_name, record_name, trace_name;
  int   record_file = 0, trace_file = 0;

  logic        clk = 1'b0, rst_n, mode6 = 1'b0;
  logic [4:0]  trim_up, trim_dn;
  logic [14:0] therm;
  logic [15:0] fine;
  logic        ota_rst, park, mode_sel, up, dn;
  logic [7:0]  code, dt;
  logic        valid, dir, overrange;
  real         vinp = 0.7, vinn = 0.7, vin = 0.0;

  controller core (
      .clk      (clk),
      .rst_n    (rst_n),
      .mode6    (mode6),
      .up       (up),
      .dn       (dn),
      .therm    (therm),
      .fine     (fine),
      .ota_rst  (ota_rst),
      .park     (park),
      .mode_sel (mode_sel),
      .code     (code),
      .dt       (dt),
      .valid    (valid),
      .dir      (dir),
      .overrange(overrange)
  );

  frontend analog (
      .vinp    (vinp),
      .vinn    (vinn),
      .trim_up (trim_up),
      .trim_dn (trim_dn),
      .therm   (therm),
      .fine    (fine),
      .ota_rst (ota_rst),
      .park    (park),
      .mode_sel(mode_sel),
      .up      (up),
      .dn      (dn)
  );

  // sign and magnitude, sign high for a positive trim
  function automatic logic [4:0] trim_pins(input int value);
    return {value > 0, 4'(value < 0 ? -value : value)};
  endfunction

  // a real edge into reset at time zero
  initial rst_n = 1'b0;

  initial begin
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "no +stop");
    if (!$value$plusargs("clock_start=%f", clock_start)) clock_start = 50.5e-9;
    if (!$value$plusargs("release=%f", release_time)) release_time = 1.2e-6;
    if (!$value$plusargs("input_step=%f", input_step)) input_step = 20e-9;
    if (!$value$plusargs("mode6=%d", mode_value)) mode_value = 0;
    if (!$value$plusargs("trim_up=%d", trim_up_value)) trim_up_value = 0;
    if (!$value$plusargs("trim_dn=%d", trim_dn_value)) trim_dn_value = 0;
    if (trim_up_value < -15 || trim_up_value > 15 || trim_dn_value < -15 || trim_dn_value > 15) $fatal(1, "trim beyond 15 units");
    trim_up = trim_pins(trim_up_value);
    trim_dn = trim_pins(trim_dn_value);
    mode6 = mode_value != 0;
    $display("parameter trim_up = %0d", trim_up_value);
    $display("parameter trim_dn = %0d", trim_dn_value);

    if ($value$plusargs("record=%s", record_name)) begin
      record_file = $fopen(record_name, "w");
      if (record_file == 0) $fatal(1, "cannot write %s", record_name);
      $fdisplay(record_file, "# junco-level real-number model, %0d-bit mode", mode6 ? 6 : 8);
      $fdisplay(record_file, "# code dt up");
    end
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace_file = $fopen(trace_name, "w");
      if (trace_file == 0) $fatal(1, "cannot write %s", trace_name);
      $fdisplay(trace_file, "# time input park residue code");
    end

    #(release_time * 1e9) rst_n = 1'b1;
  end

  // clock
  initial begin
    #(clock_start * 1e9);
    forever begin
      clk = 1'b1;
      #62.5 clk = 1'b0;
      #62.5;
    end
  end

  // differential input around vcm
  always @(vin) begin
    vinp = 0.7 + 0.5 * vin;
    vinn = 0.7 - 0.5 * vin;
  end

  // a sine, or "seconds volts" points from +input
  initial begin
    real now, pwl_time [$], pwl_value [$], time_read, value_read;
    int  wave, count, index;
    #0;
    if ($value$plusargs("input=%s", input_name)) begin
      wave = $fopen(input_name, "r");
      if (wave == 0) $fatal(1, "cannot read %s", input_name);
      while (!$feof(wave)) begin
        count = $fscanf(wave, "%f %f\n", time_read, value_read);
        if (count == 2) begin
          pwl_time.push_back(time_read);
          pwl_value.push_back(value_read);
        end else if (count > 0 || !$feof(wave)) $fatal(1, "unreadable line in %s", input_name);
      end
      $fclose(wave);
      if (pwl_time.size() == 0) $fatal(1, "%s holds no points", input_name);
      // each breakpoint exactly, and steps of input_step between
      vin = pwl_value[0];
      for (index = 1; index < pwl_time.size(); index++) begin
        now = $realtime * 1e-9;
        while (now + input_step < pwl_time[index]) begin
          #(input_step * 1e9);
          now = $realtime * 1e-9;
          vin = pwl_value[index - 1] + (pwl_value[index] - pwl_value[index - 1])
                * (now - pwl_time[index - 1]) / (pwl_time[index] - pwl_time[index - 1]);
        end
        if (pwl_time[index] > now) #((pwl_time[index] - now) * 1e9);
        vin = pwl_value[index];
        trace_line();
      end
    end else if ($value$plusargs("sine_amplitude=%f", amplitude)
                 && $value$plusargs("sine_frequency=%f", frequency)) begin
      forever begin
        vin = amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1e-9);
        #(input_step * 1e9);
      end
    end else $fatal(1, "no +input and no +sine_amplitude with +sine_frequency");
  end

  // samples as "code dt up"
  always @(negedge clk)
    if (valid && record_file != 0) $fdisplay(record_file, "%0d %0d %0d", code, dt, dir);

  // the code that the array shows
  function automatic int shown;
    shown = 16 * $countones(therm);
    for (int tap = 0; tap < 16; tap++) if (fine[tap]) shown += tap;
  endfunction

  // input, park, (outn - outp) / 2 and the array's code at every residue update and input
  // breakpoint
  task automatic trace_line;
    if (trace_file != 0)
      $fdisplay(trace_file, "%.9e %.6e %0d %.6e %0d", $realtime * 1e-9, vin, park, analog.difference / 2, shown());
  endtask

  always @(analog.difference or park) trace_line();

  initial begin
    #0;
    #(stop * 1e9);
    if (record_file != 0) $fclose(record_file);
    if (trace_file != 0) $fclose(trace_file);
    $display("model stopped at %g s", $realtime * 1e-9);
    $finish(0);
  end

endmodule
