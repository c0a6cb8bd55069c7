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
  // the keep-alive sample comes as soon as its dt rounds to 255
  localparam int KeepAliveClocks = 255 * ClocksPerTick - ClocksPerTick / 2;
  // The periodic refresh is due after 150 us and starts three clocks after a sample whose
  // interval leaves room for it. From 200 us it may also start once the input has slowed.
  localparam int RefreshArm = 1200;
  localparam int RefreshForce = 1600;
  // A refresh blinds the comparators for 9 clocks from its start. It starts only where the
  // last interval, which the next crossing is expected to repeat, has 3 clocks to spare.
  localparam int RefreshClear = 15;
  localparam int RefreshLength = 10;
  localparam int WalkRun = 16;
  // With no sample after a walk, its refresh waits until a steady slope of 0.05 LSB/us
  // or more (in either mode) would have crossed, so that it cannot meet such a crossing.
  // After power-up with no step it comes 16 clocks after the return.
  localparam int WalkQuiet8 = 180;
  localparam int WalkQuiet6 = 720;
  localparam int PowerUpQuiet = 16;

  // Reset is asserted at once and released on the second clock edge after rst_n rises,
  // so that every flop, those on the gated clocks included, leaves reset on one edge. Both
  // gates are open while reset is held, since the controller resets into a refresh.
  logic [1:0] release_stages;
  logic       released;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_stages <= 2'b00;
    else release_stages <= {release_stages[0], 1'b1};
  end

  assign released = release_stages[1];

  // Three clocks. The prescaler, which ends a 1 us tick every eighth clock, and the
  // synchronisers run on every edge. The counters of time run on the edge that ends a tick
  // and on the edges of events. The rest of the state runs only on the edges where it can
  // change, so that an idle input clocks 9 flops on every edge and 29 on every tick.
  logic [2:0] prescale;
  logic       tick_end;
  logic       up_sync, dn_sync;
  logic [1:0] mode_sync;

  assign tick_end = prescale == 3'd7;

  always_ff @(posedge clk or negedge released) begin
    if (!released) begin
      prescale  <= 3'd0;
      up_sync   <= 1'b0;
      dn_sync   <= 1'b0;
      mode_sync <= 2'b00;
    end else begin
      prescale  <= prescale + 3'd1;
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
  logic        walk_armed;
  logic [4:0]  walk_run;
  logic [11:0] last_interval;
  logic signed [4:0] carry;

  // Each time counter is the ticks ended since its clear, and its mark is the prescaler
  // as it stood after the clearing edge, so that ticks, prescaler and mark give the time
  // in clocks exactly. Every limit is moved by the mark and compared with the tick count
  // and the prescaler, so that at an idle input little more than the prescaler toggles.
  // The tick counts stop well past the point where a count of clocks would have stopped.
  logic [9:0]  since_ticks, quiet_ticks;
  logic [8:0]  age_ticks;
  logic [2:0]  since_mark, quiet_mark, age_mark;
  logic [12:0] since_now, quiet_now;
  logic [11:0] age_now;

  assign since_now = {since_ticks, prescale};
  assign quiet_now = {quiet_ticks, prescale};
  assign age_now   = {age_ticks, prescale};

  logic mode_change, room, slowed, walk_done, periodic, refresh_start;

  // sample decision
  logic [7:0] top, stepped;
  logic at_top, at_bottom, up_seen, dn_seen, step_up, step_dn;
  logic keep_alive, sample;

  // time since the last sample against its limits, the carried remainder included
  logic [12:0] carry_wide, keep_limit, near_limit;
  logic keep_due, keep_alive_near, since_blank;

  assign carry_wide  = {{8{carry[4]}}, carry};
  // total >= KeepAliveClocks, where total is the interval (since + 1) and the carry
  assign keep_limit  = 13'(KeepAliveClocks - 1) - carry_wide + 13'(since_mark);
  assign keep_due    = since_now >= keep_limit;
  // the refresh's lead on the keep-alive
  assign near_limit  = 13'(KeepAliveClocks - RefreshLength - 1) - carry_wide + 13'(since_mark);
  assign keep_alive_near = since_now >= near_limit;
  assign since_blank = since_now == 13'(StepBlank) + 13'(since_mark);

  assign top       = step6 ? 8'd252 : 8'd255;
  assign at_top    = level >= top;
  assign at_bottom = level == 8'd0;
  // a crossing on the edge that starts a refresh is taken after it
  assign up_seen   = up_sync && !dn_sync && blank == 0 && !refreshing && !refresh_start;
  assign dn_seen   = dn_sync && !up_sync && blank == 0 && !refreshing && !refresh_start;
  assign step_up   = up_seen && !at_top;
  assign step_dn   = dn_seen && !at_bottom;
  assign keep_alive = !step_up && !step_dn && !refreshing && !refresh_start && keep_due;
  assign sample    = step_up || step_dn || keep_alive;
  assign stepped   = step_up ? level + (step6 ? 8'd4 : 8'd1) : level - (step6 ? 8'd4 : 8'd1);

  // The clocks since the last sample, the interval and dt are only used at a sample. Their
  // input is held still between samples so that their adders do not toggle.
  logic [12:0] since_clocks, interval;
  logic [11:0] since;
  logic signed [13:0] total;

  assign since_clocks = (since_now & {13{sample}}) - 13'(since_mark);
  assign since        = since_clocks[12] ? 12'hfff : since_clocks[11:0];
  assign interval     = {1'b0, since} + 13'd1;
  assign total        = $signed({1'b0, interval}) + carry;

  // dt is the interval and the carried remainder, rounded to ticks. The remainder stays
  // within -4 to +3 clocks, so the summed dt is never half a tick from the clock count
  // and each dt lies within 7/8 tick of its own interval.
  logic signed [13:0] rounded, ticks;

  assign rounded = (total + 14'sd4) >>> 3;
  assign ticks   = rounded < 0 ? 14'sd0 : rounded > 255 ? 14'sd255 : rounded;

  // refresh triggers
  logic [11:0] walk_quiet;
  logic [12:0] slow_limit;
  logic [13:0] slow_from;

  assign mode_change = mode_sync[1] != step6;
  // room: the array settled after a sample and both comparators released, so the loop
  // is tracking, and the last interval leaves room before the next crossing
  assign room   = since_blank && blank == 0 && !up_sync && !dn_sync && last_interval >= 12'(RefreshClear);
  // slowed: the quiet time reached twice the last interval and the refresh's clearance.
  // The count of clocks stopped at 4095, so a limit above that is never reached.
  assign slow_limit = {last_interval, 1'b0} + 13'(RefreshClear);
  assign slow_from  = {1'b0, slow_limit} + 14'(quiet_mark);
  assign slowed = !slow_limit[12] && {1'b0, quiet_now} >= slow_from;
  assign walk_quiet = walk_run == 0 ? 12'(PowerUpQuiet) : step6 ? 12'(WalkQuiet6) : 12'(WalkQuiet8);
  assign walk_done = walk_armed && !overrange && (room || quiet_now >= 13'(walk_quiet) + 13'(quiet_mark));
  assign periodic  = age_now >= 12'(RefreshArm) + 12'(age_mark) && room
                     || age_now >= 12'(RefreshForce) + 12'(age_mark) && slowed;
  assign refresh_start = !refreshing && (mode_change || !keep_alive_near && (walk_done || periodic));

  // Every array switch is driven from a flop, loaded with the decode of the code that the
  // array shows next (mid-scale while parked), so that no decoding glitch reaches the
  // summing nodes.
  function automatic logic [14:0] thermometer(input logic [7:0] shown);
    return 15'((16'h1 << shown[7:4]) - 16'h1);
  endfunction

  function automatic logic [15:0] one_hot(input logic [7:0] shown);
    return 16'h1 << shown[3:0];
  endfunction

  // The state changes only at a sample, a refresh, a blanking or over-range, on the clock
  // after a sample (valid falls), or where over-range is about to be set.
  logic refresh_end, crossed, clear_quiet, overrange_next;
  logic event_enable, count_enable, event_clk, count_clk;

  assign refresh_end    = refreshing && !reset_request && phase == 7'd0;
  assign crossed        = step_up || step_dn;
  assign clear_quiet    = crossed || overrange || refresh_end;
  assign overrange_next = (up_sync && at_top) || (dn_sync && at_bottom);
  assign event_enable   = sample || refresh_start || refreshing || valid || blank != 0 || overrange
                          || overrange_next && blank == 0;
  assign count_enable   = tick_end || event_enable;

  clock_gate event_gate (
      .clk   (clk),
      .enable(event_enable),
      .gated (event_clk)
  );

  clock_gate count_gate (
      .clk   (clk),
      .enable(count_enable),
      .gated (count_clk)
  );

  // time counters
  always_ff @(posedge count_clk or negedge released) begin
    if (!released) begin
      since_ticks <= 10'd0;
      quiet_ticks <= 10'd0;
      age_ticks   <= 9'd0;
    end else begin
      if (sample) since_ticks <= 10'd0;
      else if (tick_end && since_ticks != 10'h3ff) since_ticks <= since_ticks + 10'd1;
      if (clear_quiet) quiet_ticks <= 10'd0;
      else if (tick_end && quiet_ticks != 10'h3ff) quiet_ticks <= quiet_ticks + 10'd1;
      if (refresh_end) age_ticks <= 9'd0;
      else if (tick_end && age_ticks != 9'h1ff) age_ticks <= age_ticks + 9'd1;
    end
  end

  // sequencer and counter
  always_ff @(posedge event_clk or negedge released) begin
    if (!released) begin
      level            <= 8'd128;
      step6            <= 1'b0;
      mode_sel         <= 1'b0;
      blank            <= 3'd0;
      refreshing       <= 1'b1;
      reset_request    <= 1'b1;
      holding_power_up <= 1'b1;
      phase            <= 7'd0;
      park             <= 1'b1;
      therm            <= thermometer(8'd128);
      fine             <= one_hot(8'd128);
      walk_armed       <= 1'b0;
      walk_run         <= 5'd0;
      last_interval    <= 12'd0;
      carry            <= 5'sd0;
      since_mark       <= 3'd0;
      quiet_mark       <= 3'd0;
      age_mark         <= 3'd0;
      code             <= 8'd128;
      dt               <= 8'd0;
      valid            <= 1'b0;
      dir              <= 1'b0;
      overrange        <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (blank != 0) blank <= blank - 3'd1;
      // the prescaler after the edge that clears a time counter
      if (sample) since_mark <= prescale + 3'd1;
      if (clear_quiet) quiet_mark <= prescale + 3'd1;
      if (refresh_end) age_mark <= prescale + 3'd1;

      // over-range, judged only outside blanking
      if (blank == 0 && !refreshing)
        overrange <= (up_sync && at_top) || (dn_sync && at_bottom);

      // samples
      if (sample) begin
        valid <= 1'b1;
        dt    <= ticks[7:0];
        carry <= 5'(total - (ticks <<< 3));
        // A keep-alive sample is no crossing, so it leaves the quiet time and the last
        // interval alone. Otherwise an idle input never counts as slowed, and its refresh
        // waits for the keep-alive, 255 us apart.
        if (step_up || step_dn) begin
          last_interval <= interval[12] ? 12'hfff : interval[11:0];
          level <= stepped;
          code  <= stepped;
          dir   <= step_up;
          blank <= 3'(StepBlank);
          // A step on the first clock after its blanking means that the comparator stayed
          // asserted through it: the loop is slewing. A step after the residue came back
          // inside the window is tracking and ends the run.
          if (walk_run != 0 && step_up == dir && since == 12'(StepBlank)) begin
            if (walk_run != 5'h1f) walk_run <= walk_run + 5'd1;
            if (walk_run + 5'd1 >= WalkRun) walk_armed <= 1'b1;
          end else begin
            walk_run <= 5'd1;
          end
          therm <= thermometer(stepped);
          fine  <= one_hot(stepped);
        end else begin
          code <= level;
        end
      end
      // a run that ends in over-range is a walk too
      if (overrange) walk_armed <= 1'b1;

      // refresh sequence
      if (refresh_start) begin
        refreshing    <= 1'b1;
        reset_request <= 1'b1;
        park          <= 1'b1;
        therm         <= thermometer(8'd128);
        fine          <= one_hot(8'd128);
        phase         <= 7'd0;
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
        if (refresh_end) begin
          park             <= 1'b0;
          therm            <= thermometer(level);
          fine             <= one_hot(level);
          refreshing       <= 1'b0;
          blank            <= 3'(ReturnBlank);
          holding_power_up <= 1'b0;
          // the power-up walk starts here
          if (holding_power_up) walk_armed <= 1'b1;
        end
      end
    end
  end

  // The reset switches open on the falling edge. The event clock falls after every edge
  // that moves reset_request.
  always_ff @(negedge event_clk or negedge released) begin
    if (!released) ota_rst <= 1'b1;
    else ota_rst <= reset_request;
  end

endmodule
