`timescale 1ns / 1ps

module controller (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode6,
    input  logic        up,
    input  logic        dn,
    output logic [14:0] therm,
    output logic [15:0] fine,
    output logic        ota_rst,
    output logic        park,
    output logic        mode_sel,
    output logic [7:0]  code,
    output logic [7:0]  dt,
    output logic        valid,
    output logic        dir,
    output logic        overrange
);

  localparam int PowerUpHold = 64;
  localparam int ResetHold = 3;
  localparam int StepBlank = 2;
  localparam int ReturnBlank = 4;
  localparam int ClocksPerTick = 8;
  localparam int KeepAliveClocks = 255 * ClocksPerTick;
  // refresh is armed after 150 us and forced at 200 us, so that an armed one
  // normally starts just after a sample, when the next crossing is furthest away
  localparam int RefreshArm = 1200;
  localparam int RefreshForce = 1600;
  localparam int WalkRun = 16;
  localparam int WalkGap = 24;
  localparam int WalkIdle = 16;
  // dt may differ from the clock count by at most this many clocks
  localparam int RoundLimit = 5;

  // synchronisers
  logic up_sync, dn_sync;
  logic [1:0] mode_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      up_sync   <= 1'b0;
      dn_sync   <= 1'b0;
      mode_sync <= 2'b00;
    end else begin
      up_sync   <= up;
      dn_sync   <= dn;
      mode_sync <= {mode_sync[0], mode6};
    end
  end

  // state
  logic [7:0]  level;
  logic        step6;
  logic [2:0]  blank;
  logic        refreshing;
  logic        reset_request;
  logic        holding_power_up;
  logic [6:0]  phase;
  logic [10:0] refresh_age;
  logic        walk_armed;
  logic [4:0]  walk_run;
  logic [11:0] since;
  logic signed [6:0] carry;
  logic        start_pending;
  logic [1:0]  start_delay;
  logic [4:0]  quiet;

  logic mode_change, walk_done, refresh_due, refresh_start;

  // sample decision
  logic [7:0] top, stepped;
  logic at_top, at_bottom, up_seen, dn_seen, step_up, step_dn;
  logic [12:0] interval;
  logic signed [13:0] total;
  logic keep_alive, sample;

  assign top       = step6 ? 8'd252 : 8'd255;
  assign at_top    = level >= top;
  assign at_bottom = level == 8'd0;
  // a crossing on the edge that starts a refresh is taken after it
  assign up_seen   = up_sync && !dn_sync && blank == 0 && !refreshing && !refresh_start;
  assign dn_seen   = dn_sync && !up_sync && blank == 0 && !refreshing && !refresh_start;
  assign step_up   = up_seen && !at_top;
  assign step_dn   = dn_seen && !at_bottom;
  assign interval  = {1'b0, since} + 13'd1;
  assign total     = $signed({1'b0, interval}) + carry;
  assign keep_alive = !step_up && !step_dn && !refreshing && !refresh_start && total >= KeepAliveClocks;
  assign sample    = step_up || step_dn || keep_alive;
  assign stepped   = step_up ? level + (step6 ? 8'd4 : 8'd1) : level - (step6 ? 8'd4 : 8'd1);

  // dt rounding with carried remainder
  logic signed [13:0] rounded, lowest, highest, ticks, left;
  logic signed [6:0]  remainder;

  assign rounded = (total + 14'sd4) >>> 3;
  assign lowest  = ($signed({1'b0, interval}) - 14'(RoundLimit) + 14'sd7) >>> 3;
  assign highest = ($signed({1'b0, interval}) + 14'(RoundLimit)) >>> 3;
  assign ticks = keep_alive ? 14'sd255 : clamp(clamp(rounded, lowest, highest), 14'sd0, 14'sd255);
  assign left = total - (ticks <<< 3);
  assign remainder = 7'(clamp(left, -14'sd60, 14'sd60));

  function automatic logic signed [13:0] clamp(input logic signed [13:0] value, low, high);
    return value < low ? low : value > high ? high : value;
  endfunction

  // refresh triggers

  assign mode_change = mode_sync[1] != step6;
  assign walk_done   = walk_armed && quiet >= WalkIdle && !overrange;
  assign refresh_due = refresh_age >= RefreshForce;
  assign refresh_start = !refreshing && (mode_change || walk_done || refresh_due
                         || (start_pending && start_delay == 2'd1));

  // sequencer and counter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level            <= 8'd128;
      step6            <= 1'b0;
      mode_sel         <= 1'b0;
      blank            <= 3'd0;
      refreshing       <= 1'b1;
      reset_request    <= 1'b1;
      holding_power_up <= 1'b1;
      phase            <= 7'd0;
      park             <= 1'b1;
      refresh_age      <= 11'd0;
      walk_armed       <= 1'b0;
      walk_run         <= 5'd0;
      since            <= 12'd0;
      carry            <= 7'sd0;
      start_pending    <= 1'b0;
      start_delay      <= 2'd0;
      quiet            <= 5'd0;
      code             <= 8'd128;
      dt               <= 8'd0;
      valid            <= 1'b0;
      dir              <= 1'b0;
      overrange        <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (blank != 0) blank <= blank - 3'd1;
      if (refresh_age != 11'h7ff) refresh_age <= refresh_age + 11'd1;
      if (since != 12'hfff) since <= since + 12'd1;
      if (quiet != 5'h1f) quiet <= quiet + 5'd1;

      // over-range, judged only outside blanking
      if (blank == 0 && !refreshing)
        overrange <= (up_sync && at_top) || (dn_sync && at_bottom);

      // samples
      if (sample) begin
        valid <= 1'b1;
        dt    <= ticks[7:0];
        carry <= remainder;
        since <= 12'd0;
        quiet <= 5'd0;
        if (step_up || step_dn) begin
          level <= stepped;
          code  <= stepped;
          dir   <= step_up;
          blank <= 3'(StepBlank);
          if (walk_run != 0 && step_up == dir && since < WalkGap) begin
            if (walk_run != 5'h1f) walk_run <= walk_run + 5'd1;
            if (walk_run + 5'd1 >= WalkRun) walk_armed <= 1'b1;
          end else begin
            walk_run <= 5'd1;
          end
        end else begin
          code <= level;
        end
        if (refresh_age >= RefreshArm && !start_pending) begin
          start_pending <= 1'b1;
          start_delay   <= 2'd2;
        end
      end
      if (start_pending && start_delay != 0) start_delay <= start_delay - 2'd1;
      // a run that ends in over-range is a walk too
      if (overrange) begin
        walk_armed <= 1'b1;
        quiet      <= 5'd0;
      end

      // refresh sequence
      if (refresh_start) begin
        refreshing    <= 1'b1;
        reset_request <= 1'b1;
        park          <= 1'b1;
        phase         <= 7'd0;
        start_pending <= 1'b0;
        walk_armed    <= 1'b0;
        walk_run      <= 5'd0;
        if (mode_change) begin
          // the ladder taps move with the refresh, the step only then
          step6    <= mode_sync[1];
          mode_sel <= mode_sync[1];
          if (mode_sync[1]) level <= {level[7:2], 2'b00};
        end
      end else if (refreshing) begin
        phase <= phase + 7'd1;
        if (holding_power_up) begin
          step6    <= mode_sync[1];
          mode_sel <= mode_sync[1];
        end
        if (reset_request && phase == 7'((holding_power_up ? PowerUpHold : ResetHold) - 1)) begin
          reset_request <= 1'b0;
          phase         <= 7'd0;
        end
        // the array and C_IN return half a clock after the reset switches open
        if (!reset_request && phase == 7'd0) begin
          park             <= 1'b0;
          refreshing       <= 1'b0;
          blank            <= 3'(ReturnBlank);
          refresh_age      <= 11'd0;
          quiet            <= 5'd0;
          holding_power_up <= 1'b0;
          // the power-up walk starts here
          if (holding_power_up) walk_armed <= 1'b1;
        end
      end
    end
  end

  // reset switches open on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) ota_rst <= 1'b1;
    else ota_rst <= reset_request;
  end

  // array decode, parked on mid-scale
  logic [7:0] shown;
  assign shown = park ? 8'd128 : level;

  assign therm = 15'((16'h1 << shown[7:4]) - 16'h1);
  assign fine = 16'h1 << shown[3:0];

endmodule
