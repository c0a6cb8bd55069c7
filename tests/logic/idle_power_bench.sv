`timescale 1ns / 1ps

// The dump spans one periodic refresh interval, from just after the edge that starts one
// periodic refresh to just after the edge that starts the next, so that it holds one
// refresh start and whole clock periods.
module idle_power_bench;

  localparam real Clock = 125.0;
  localparam real Release = 2500.0;
  localparam real After = 1.0;
  localparam real Limit = 1.2e6;

  logic        clk = 1'b0, rst_n = 1'b0, mode6 = 1'b0;
  logic        up = 1'b0, dn = 1'b0;
  logic [14:0] therm;
  logic [15:0] fine;
  logic        ota_rst, park, mode_sel, valid, dir, overrange;
  logic [7:0]  code, dt;

  controller dut (.*);

  initial begin
    #(Clock / 2);
    forever begin
      clk = 1'b1;
      #(Clock / 2) clk = 1'b0;
      #(Clock / 2);
    end
  end

  // Clock edges and samples are counted from the release of reset, and a digest of every
  // output at every falling edge lets a run of the netlist be matched with one of the RTL.
  int edges = 0, samples = 0, unknown = 0;
  logic [63:0] digest = 64'd0;
  logic [52:0] outputs;

  assign outputs = {therm, fine, ota_rst, park, mode_sel, code, dt, valid, dir, overrange};

  always @(posedge clk) if (rst_n) edges++;

  always @(negedge clk)
    if (rst_n) begin
      if (^outputs === 1'bx) unknown++;
      if (valid) samples++;
      digest = {digest[62:0], digest[63]} ^ 64'(outputs) ^ 64'(edges);
    end

  string vcd;
  int    starts[$], window_samples;
  real   opened;

  initial begin
    int six;
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd given");
    if (!$value$plusargs("mode6=%d", six)) $fatal(1, "no +mode6 given");
    mode6 = six != 0;
    #Release rst_n = 1'b1;
    // the power-up return, the walk refresh, then two periodic refreshes
    wait (!park);
    repeat (3) begin
      @(posedge park);
      starts.push_back(edges);
      if (starts.size() == 2) begin
        #After;
        opened = $realtime;
        window_samples = samples;
        $dumpfile(vcd);
        $dumpvars(0, dut);
      end
    end
    #After;
    $dumpall;
    $dumpflush;
    $display("result refresh_edges %0d %0d %0d", starts[0], starts[1], starts[2]);
    $display("result window_clocks %0d", starts[2] - starts[1]);
    $display("result window_ns %.3f", $realtime - opened);
    $display("result window_samples %0d", samples - window_samples);
    $display("result mode_sel %0d", mode_sel);
    $display("result unknown_reads %0d", unknown);
    $display("result output_digest %h", digest);
    $finish;
  end

  initial begin
    #Limit;
    $fatal(1, "no second periodic refresh by %.0f us", Limit / 1000.0);
  end

endmodule
