`timescale 1ns / 1ps

// Self-checking bench of the controller around a front end. Each run plays one case,
// chosen by +case=NAME, records every sample, refresh and mode change, and at the end
// compares the samples with the ideal level-crossing record of the input it played.
module controller_bench;

  localparam real Lsb = 0.6 / 128;
  localparam real Clock = 125.0;
  localparam real FirstEdge = 62.5;
  localparam real Tick = 1000.0;
  localparam real Release = 2500.0;
  // Park falls on the 66th clock edge after the first edge that follows the rise of rst_n:
  // two edges for the reset synchroniser and 64 of power-up hold.
  localparam real PowerUpHold = 66 * Clock;
  localparam real Grid = 20.0;
  localparam real Edge = 1.0;
  localparam real DelayLimit = 1000.0;
  localparam real KeepAliveGap = 254.5 * Tick;
  localparam real RefreshArm = 150.0 * Tick;
  localparam real RefreshDue = 200.0 * Tick;
  // a step registers three clocks after the last at the soonest
  localparam real WalkStep = 3 * Clock;
  // the periodic refresh starts three clocks after the sample that leaves it room
  localparam real RoomDelay = 3 * Clock;
  // the first step after a return registers five clocks after it
  localparam real ReturnBlank = 5 * Clock;
  // A walk's refresh waits for the time that a slope of 0.05 LSB/us takes to cross one
  // 8-bit LSB, with margin.
  localparam real WalkQuiet8 = 22.5 * Tick;
  localparam real WalkQuiet6 = 90.0 * Tick;
  localparam int  PrintLimit = 20;

  string case_name;

  // device and front end
  logic        clk = 1'b0, rst_n, mode6 = 1'b0;
  logic [14:0] therm;
  logic [15:0] fine;
  logic        ota_rst, park, mode_sel, up, dn;
  logic [7:0]  code, dt;
  logic        valid, dir, overrange;
  real         vin = 0.0, vinp = 0.7, vinn = 0.7;

  controller dut (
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
      .trim_up (5'd0),
      .trim_dn (5'd0),
      .therm   (therm),
      .fine    (fine),
      .ota_rst (ota_rst),
      .park    (park),
      .mode_sel(mode_sel),
      .up      (up),
      .dn      (dn)
  );

  // The reset falls at time zero once every process waits on it, so that the
  // asynchronous resets see their edge.
  initial #0 rst_n = 1'b0;

  always @(vin) begin
    vinp = 0.7 + 0.5 * vin;
    vinn = 0.7 - 0.5 * vin;
  end

  initial begin
    #FirstEdge;
    forever begin
      clk = 1'b1;
      #(Clock / 2) clk = 1'b0;
      #(Clock / 2);
    end
  end

  function automatic real level(input int value);
    return (value - 128) * Lsb;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real larger(input real a, input real b);
    return a > b ? a : b;
  endfunction

  // checks and their failures
  int checks = 0, failures = 0;
  string failed_names[$];
  int failed_counts[$];

  // A check counts through holds, and its message is only formatted once it fails.
  function automatic bit holds(input bit ok);
    checks++;
    return ok;
  endfunction

  task automatic fail(input string name, input real when, input string message);
    int index;
    failures++;
    index = -1;
    for (int i = 0; i < failed_names.size(); i++) if (failed_names[i] == name) index = i;
    if (index < 0) begin
      failed_names.push_back(name);
      failed_counts.push_back(0);
      index = failed_names.size() - 1;
    end
    failed_counts[index]++;
    if (failed_counts[index] <= PrintLimit)
      $display("fail %s %s at %.3f us: %s", case_name, name, when / Tick, message);
  endtask

  // input wave, played as straight segments
  real  wave_time[$], wave_value[$];
  event wave_more;

  task automatic point(input real when, input real value);
    if (wave_time.size() != 0 && when < wave_time[wave_time.size() - 1])
      $fatal(1, "input point at %.3f us runs backwards", when / Tick);
    if (when < $realtime) $fatal(1, "input point at %.3f us is in the past", when / Tick);
    wave_time.push_back(when);
    wave_value.push_back(value);
    -> wave_more;
  endtask

  function automatic real wave_end_value();
    return wave_value.size() == 0 ? 0.0 : wave_value[wave_value.size() - 1];
  endfunction

  function automatic real wave_end_time();
    return wave_time.size() == 0 ? 0.0 : wave_time[wave_time.size() - 1];
  endfunction

  initial begin : player
    int  index;
    real t0, t1, v0, v1, at;
    index = 0;
    wait (wave_time.size() != 0);
    #(wave_time[0] - $realtime) vin = wave_value[0];
    forever begin
      while (index + 1 >= wave_time.size()) @(wave_more);
      t0 = wave_time[index];
      t1 = wave_time[index + 1];
      v0 = wave_value[index];
      v1 = wave_value[index + 1];
      if (v1 != v0) begin
        at = t0 + Grid;
        while (at < t1 - 0.001) begin
          #(at - $realtime) vin = v0 + (v1 - v0) * (at - t0) / (t1 - t0);
          at += Grid;
        end
      end
      #(t1 - $realtime) vin = v1;
      index++;
    end
  end

  // a staircase that crosses one level at each step, from half a step past the last level
  int stair_code = 128;

  task automatic stair_start(input int start_code, input bit start_up, input int step, input real when);
    stair_code = start_code;
    point(when, level(start_code) + (start_up ? 0.5 : -0.5) * step * Lsb);
  endtask

  task automatic stair_step(input real when, input bit step_up, input int step);
    real from;
    from = wave_end_value();
    stair_code += step_up ? step : -step;
    point(when, from);
    point(when + Edge, level(stair_code) + (step_up ? 0.5 : -0.5) * step * Lsb);
  endtask

  // records from the outputs, each at the clock edge that registered it
  real s_time[$];
  int  s_code[$], s_dt[$];
  bit  s_up[$];
  real r_start[$], r_end[$];
  int  r_kind[$];
  real m_time[$];
  int  m_bits[$];
  real overrange_fall[$];
  int  start_bits = 8;

  localparam int PowerUp = 0, ModeChange = 1, AfterSample = 2, Other = 3;

  real  edge_time = 0.0, release_time = Release, rise_time = 0.0;
  bit   released = 1'b0, verbose = 1'b0;
  logic park_was = 1'b1, mode_was = 1'b0, overrange_was = 1'b0;
  int   shown_expected = 128;

  initial verbose = $test$plusargs("verbose");

  always @(posedge clk) edge_time = $realtime;
  always @(posedge rst_n) rise_time = $realtime;

  // A rise of rst_n in the instant of a clock edge comes after that edge.
  function automatic real first_edge_after(input real when);
    return FirstEdge + ($floor((when - FirstEdge) / Clock) + 1.0) * Clock;
  endfunction

  function automatic logic [52:0] outputs();
    return {therm, fine, ota_rst, park, mode_sel, code, dt, valid, dir, overrange};
  endfunction

  function automatic int top_code(input logic six);
    return six ? 252 : 255;
  endfunction

  function automatic bit thermometer_ok(input logic [14:0] value);
    return (({1'b0, value} + 16'd1) & {1'b0, value}) == 16'd0;
  endfunction

  function automatic bit one_hot_ok(input logic [15:0] value);
    return value != 16'd0 && (value & (value - 16'd1)) == 16'd0;
  endfunction

  function automatic int shown(input logic [14:0] units, input logic [15:0] taps);
    return 16 * $countones(units) + $clog2(taps);
  endfunction

  // Outputs are read half a clock after the edge that registered them.
  bit power_hold = 1'b1;

  always @(negedge clk) begin
    if (!rst_n) begin
      power_hold = 1'b1;
      shown_expected = 128;
      park_was = 1'b1;
      mode_was = 1'b0;
    end
    if (rst_n && released) begin
      if (verbose) begin
        if (valid) $display("sample %.3f code %0d dt %0d %s", edge_time / Tick, code, dt, dir ? "up" : "down");
        if (park != park_was) $display("park %.3f %b", edge_time / Tick, park);
        if (overrange != overrange_was) $display("overrange %.3f %b", edge_time / Tick, overrange);
        if (mode_sel != mode_was) $display("mode_sel %.3f %b", edge_time / Tick, mode_sel);
      end
      if (!holds(^outputs() !== 1'bx))
        fail("unknown_output", edge_time, $sformatf("outputs %b", outputs()));
      if (valid) begin
        s_time.push_back(edge_time);
        s_code.push_back(code);
        s_dt.push_back(dt);
        s_up.push_back(dir);
        shown_expected = code;
      end
      if (mode_sel != mode_was) begin
        m_time.push_back(edge_time);
        m_bits.push_back(mode_sel ? 6 : 8);
        if (!holds(park && (park != park_was || power_hold)))
          fail("mode_sel_edge", edge_time, "mode_sel changed on an edge that starts no refresh");
        if (mode_sel) shown_expected = shown_expected & ~3;
      end
      if (park && !park_was) begin
        r_start.push_back(edge_time);
        if (mode_sel != mode_was) r_kind.push_back(ModeChange);
        else if (s_time.size() != 0 && magnitude(edge_time - s_time[s_time.size() - 1] - RoomDelay) < 1.0)
          r_kind.push_back(AfterSample);
        else r_kind.push_back(Other);
      end
      if (!park && park_was) begin
        if (power_hold)
          if (!holds(magnitude(edge_time - first_edge_after(rise_time) - PowerUpHold) < 1.0))
            fail("power_up_hold", edge_time,
                 $sformatf("park fell %.3f clocks after the first edge after rst_n rose at %.4f us",
                           (edge_time - first_edge_after(rise_time)) / Clock, rise_time / Tick));
        r_end.push_back(edge_time);
        power_hold = 1'b0;
      end
      if (!overrange && overrange_was) overrange_fall.push_back(edge_time);

      // array decode
      if (!holds(thermometer_ok(therm) && one_hot_ok(fine)))
        fail("array_code", edge_time, $sformatf("therm %h and fine %h are no array code", therm, fine));
      if (!holds(shown(therm, fine) == (park ? 128 : shown_expected)))
        fail("array_level", edge_time,
             $sformatf("array shows %0d, expected %0d", shown(therm, fine), park ? 128 : shown_expected));
      if (overrange)
        if (!holds(shown_expected == 0 || shown_expected == top_code(mode_sel)))
          fail("overrange_end", edge_time, $sformatf("overrange set at code %0d", shown_expected));
      check_overrange_window(edge_time, overrange);

      park_was = park;
      mode_was = mode_sel;
      overrange_was = overrange;
    end
  end

  // over-range windows that a case expects
  real or_from[$], or_to[$];
  bit  or_value[$];

  task automatic check_overrange_window(input real when, input logic value);
    for (int i = 0; i < or_from.size(); i++)
      if (when >= or_from[i] && when < or_to[i])
        if (!holds(value === or_value[i]))
          fail("overrange", when, $sformatf("overrange is %b, expected %b", value, or_value[i]));
  endtask

  // power-up, with the clock running and the inputs driven from time zero; a release in
  // the instant of a clock edge comes after the flops have taken that edge
  task automatic power_up(input logic six);
    mode6 = six;
    #(release_time - $realtime) rst_n <= 1'b1;
    released = 1'b1;
    r_start.push_back(release_time);
    r_kind.push_back(PowerUp);
    park_was = 1'b1;
    mode_was = mode_sel;
    wait (!park);
    @(negedge clk);
    start_bits = mode_sel ? 6 : 8;
  endtask

  // ideal record
  real c_time[$], c_early[$];
  int  c_code[$];
  bit  c_up[$], c_made[$];
  real tolerance;

  task automatic crossing(input real when, input real early, input int value, input bit rising, input bit made);
    c_time.push_back(when);
    c_early.push_back(early);
    c_code.push_back(value);
    c_up.push_back(rising);
    c_made.push_back(made);
  endtask

  function automatic real cross_time(input real t0, input real v0, input real t1, input real v1, input real target);
    if (v1 == v0) return t1;
    return t0 + (target - v0) * (t1 - t0) / (v1 - v0);
  endfunction

  // One straight piece of the input, with the rule of the project's record tool: a
  // crossing of the level one step above or below the code, with an early bound where the
  // input came within the tolerance of it. Crossings made at once where the mode changes
  // or the record starts are marked.
  int  record_code, record_step, record_top;
  real near_up, near_down, made_at;

  task automatic record_piece(input real t0, input real v0, input real t1, input real v1);
    real up_level, down_level, when;
    forever begin
      up_level = record_code + record_step <= record_top ? level(record_code + record_step) : 1e9;
      down_level = record_code - record_step >= 0 ? level(record_code - record_step) : -1e9;
      if (near_up < 0 && (v0 > v1 ? v0 : v1) >= up_level - tolerance)
        near_up = v0 >= up_level - tolerance ? t0 : cross_time(t0, v0, t1, v1, up_level - tolerance);
      if (near_down < 0 && (v0 < v1 ? v0 : v1) <= down_level + tolerance)
        near_down = v0 <= down_level + tolerance ? t0 : cross_time(t0, v0, t1, v1, down_level + tolerance);
      if (v1 >= up_level || v0 >= up_level) begin
        when = v0 >= up_level ? t0 : cross_time(t0, v0, t1, v1, up_level);
        record_code += record_step;
        crossing(when, near_up, record_code, 1'b1, when == made_at);
        v0 = when == t0 ? v0 : up_level;
      end else if (v1 <= down_level || v0 <= down_level) begin
        when = v0 <= down_level ? t0 : cross_time(t0, v0, t1, v1, down_level);
        record_code -= record_step;
        crossing(when, near_down, record_code, 1'b0, when == made_at);
        v0 = when == t0 ? v0 : down_level;
      end else begin
        break;
      end
      near_up = -1.0;
      near_down = -1.0;
      t0 = when;
    end
    if (record_code + record_step <= record_top && v1 < level(record_code + record_step) - tolerance) near_up = -1.0;
    if (record_code - record_step >= 0 && v1 > level(record_code - record_step) + tolerance) near_down = -1.0;
  endtask

  // The record starts at mid-scale where the power-up refresh ends, in the mode that the
  // controller took, and changes mode on the edge where mode_sel changes.
  task automatic build_record(input real start_time, input int start_bits);
    int  change;
    real t0, t1, v0, v1, split, at;
    record_code = 128;
    record_step = start_bits == 6 ? 4 : 1;
    record_top = start_bits == 6 ? 252 : 255;
    near_up = -1.0;
    near_down = -1.0;
    made_at = start_time;
    change = 0;
    while (change < m_time.size() && m_time[change] <= start_time) change++;
    for (int i = 1; i < wave_time.size(); i++) begin
      t0 = wave_time[i - 1];
      t1 = wave_time[i];
      v0 = wave_value[i - 1];
      v1 = wave_value[i];
      if (t1 <= start_time) continue;
      if (t0 < start_time) begin
        v0 = v0 + (v1 - v0) * (start_time - t0) / (t1 - t0);
        t0 = start_time;
      end
      while (change < m_time.size() && m_time[change] < t1) begin
        at = m_time[change];
        split = v0 + (v1 - v0) * (at - t0) / (t1 - t0);
        record_piece(t0, v0, at, split);
        record_step = m_bits[change] == 6 ? 4 : 1;
        record_top = m_bits[change] == 6 ? 252 : 255;
        if (m_bits[change] == 6) record_code = record_code & ~3;
        near_up = -1.0;
        near_down = -1.0;
        made_at = at;
        record_piece(at, split, at, split);
        t0 = at;
        v0 = split;
        change++;
      end
      record_piece(t0, v0, t1, v1);
    end
  endtask

  // first edge at which a step can register after a refresh
  function automatic real released_at(input int r);
    return r < r_end.size() ? r_end[r] + ReturnBlank : 1e18;
  endfunction

  // The loop can take a crossing no sooner than the crossing itself, one walk step after
  // the previous step and the release after a refresh that started before its sample.
  // A crossing is promised its delay and dt unless it was made at once, the loop was
  // still walking to it, or a refresh came in its way that the case excuses. A refresh
  // at power-up or a mode change is always excused. Where the case asks for the refresh
  // rule, so is one that its rule cannot time for the crossing: any other than the one
  // that starts after a sample, and that one too where the crossing comes sooner than
  // the last interval, which the rule expects to repeat.
  bit promise_rule = 1'b0;
  // where the case asks for it, every sample is held to the delay limit
  bit every_delay = 1'b0;

  function automatic bit excused(input int r, input int k);
    real interval, previous;
    if (r_kind[r] == PowerUp || r_kind[r] == ModeChange) return 1'b1;
    if (!promise_rule) return 1'b0;
    interval = k > 0 ? c_time[k] - c_time[k - 1] : 1e18;
    previous = k > 1 ? c_time[k - 1] - c_time[k - 2] : 1e18;
    return r_kind[r] != AfterSample || interval < previous;
  endfunction

  // figures of a case
  real worst_delay = 0.0, worst_late = 0.0, worst_dt_error = 0.0, worst_sum_error = 0.0;
  real exempt_delay = 0.0, exempt_dt_error = 0.0, longest_gap = 0.0;
  int  matched = 0, exempt = 0, missed = 0, keep_alives = 0, collided = 0;
  int  c_sample[$];
  real c_delay[$], c_dt_error[$];
  bit  c_promised[$];
  bit  collisions = 1'b0;
  string record_name;
  int  record_file = 0;

  // Each sample that moves the code must match the next ideal crossings in order, with
  // its code and direction, no earlier than the input came near the level. A sample that
  // repeats the level that the controller holds (the last code, on the 6-bit grid after a
  // change to 6-bit mode) is the keep-alive sample.
  task automatic compare(input real end_time);
    int  next, found, held, change, carried, summed, last_crossing, r;
    real delay, ideal, error, gap, reference, last_step, previous_step;
    bit  promised, walking;
    next = 0;
    held = 128;
    change = 0;
    carried = 0;
    summed = 0;
    last_crossing = -1;
    last_step = -1e18;
    r = -1;
    for (int k = 0; k < c_time.size(); k++) begin
      c_sample.push_back(-1);
      c_delay.push_back(-1.0);
      c_dt_error.push_back(-1.0);
      c_promised.push_back(1'b0);
    end
    for (int i = 0; i < s_time.size(); i++) begin
      while (change < m_time.size() && m_time[change] < s_time[i]) begin
        if (m_bits[change] == 6) held = held & ~3;
        change++;
      end
      carried += s_dt[i];
      if (i > 0) begin
        summed += s_dt[i];
        error = summed - (s_time[i] - s_time[0]) / Tick;
        if (!holds(magnitude(error) <= 1.0))
          fail("summed_dt", s_time[i],
               $sformatf("summed dt is %0d ticks after %.3f us", summed, (s_time[i] - s_time[0]) / Tick));
        if (magnitude(error) > worst_sum_error) worst_sum_error = magnitude(error);
        gap = s_time[i] - s_time[i - 1];
        if (!holds(gap <= KeepAliveGap + 10 * Clock))
          fail("keep_alive_due", s_time[i], $sformatf("no sample for %.3f us", gap / Tick));
      end
      if (s_code[i] == held) begin
        gap = i > 0 ? s_time[i] - s_time[i - 1] : s_time[i] - release_time;
        keep_alives++;
        if (!holds(s_dt[i] == 255 && gap >= KeepAliveGap - 4 * Clock && gap <= KeepAliveGap + 4 * Clock))
          fail("keep_alive", s_time[i],
               $sformatf("code %0d repeated with dt %0d after %.3f us", s_code[i], s_dt[i], gap / Tick));
        write_sample(i, -1, 1'b0);
        continue;
      end
      held = s_code[i];
      previous_step = last_step;
      last_step = s_time[i];
      found = -1;
      for (int k = next; k < c_time.size() && c_early[k] <= s_time[i]; k++)
        if (c_code[k] == s_code[i] && c_up[k] == s_up[i]) begin
          found = k;
          break;
        end
      if (!holds(found >= 0))
        fail("code", s_time[i],
             $sformatf("sample code %0d %s matches no ideal crossing", s_code[i], s_up[i] ? "up" : "down"));
      if (found < 0) begin
        write_sample(i, -2, 1'b0);
        last_crossing = -1;
        carried = 0;
        continue;
      end
      for (int k = next; k < found; k++) begin
        missed++;
        if (!holds(1'b0)) fail("missed", c_time[k], $sformatf("no sample for the crossing to code %0d", c_code[k]));
      end
      matched++;
      c_sample[found] = i;

      // what the loop waited for
      walking = previous_step + WalkStep > c_time[found] + 0.001;
      reference = larger(c_time[found], previous_step + WalkStep);
      promised = !c_made[found] && !walking;
      // the last refresh that started before the sample
      while (r + 1 < r_start.size() && r_start[r + 1] < s_time[i]) r++;
      if (r >= 0 && released_at(r) > c_time[found] + 0.001) begin
        reference = larger(reference, released_at(r));
        if (r_kind[r] != PowerUp && r_kind[r] != ModeChange) collided++;
        if (excused(r, found)) promised = 1'b0;
      end
      c_promised[found] = promised;

      delay = s_time[i] - c_time[found];
      c_delay[found] = delay;
      if (!holds(s_time[i] - reference <= DelayLimit))
        fail("late", c_time[found], $sformatf("sample to code %0d came %.3f us after the loop could take it",
                                              s_code[i], (s_time[i] - reference) / Tick));
      if (s_time[i] - reference > worst_late) worst_late = s_time[i] - reference;
      if (promised || every_delay) begin
        if (!holds(delay <= DelayLimit))
          fail("delay", c_time[found],
               $sformatf("sample to code %0d came %.3f us after its crossing", s_code[i], delay / Tick));
        if (delay > worst_delay) worst_delay = delay;
      end
      if (!promised) begin
        exempt++;
        if (delay > exempt_delay) exempt_delay = delay;
      end
      ideal = last_crossing >= 0 && last_crossing == found - 1 ? (c_time[found] - c_time[last_crossing]) / Tick : -1.0;
      if (ideal >= 0.0) begin
        error = magnitude(carried - ideal);
        c_dt_error[found] = error;
        if (promised && c_promised[last_crossing]) begin
          if (!holds(error <= 1.0))
            fail("dt", c_time[found], $sformatf("dt %0d against an interval of %.3f us", carried, ideal));
          if (error > worst_dt_error) worst_dt_error = error;
        end else if (error > exempt_dt_error) exempt_dt_error = error;
      end
      write_sample(i, found, promised);
      last_crossing = found;
      next = found + 1;
      carried = 0;
    end
    if (s_time.size() != 0)
      if (!holds(end_time - s_time[s_time.size() - 1] <= KeepAliveGap + 10 * Clock))
        fail("keep_alive_due", end_time,
             $sformatf("no sample in the last %.3f us", (end_time - s_time[s_time.size() - 1]) / Tick));
    // a crossing too close to the end may still be on its way
    for (int k = next; k < c_time.size(); k++)
      if (c_time[k] + 5 * Tick < end_time) begin
        missed++;
        if (!holds(1'b0)) fail("missed", c_time[k], $sformatf("no sample for the crossing to code %0d", c_code[k]));
      end
  endtask

  // one line a sample: edge, code, dt, direction, then the crossing it took, its delay
  // and dt error and whether both were held to their limits
  task automatic write_sample(input int i, input int k, input bit promised);
    if (record_file == 0) return;
    if (k < 0)
      $fdisplay(record_file, "%.4f %0d %0d %0d %s", s_time[i] / Tick, s_code[i], s_dt[i], s_up[i],
                k == -1 ? "keep_alive" : "unmatched");
    else
      $fdisplay(record_file, "%.4f %0d %0d %0d crossing %.4f %.4f %.4f %0d", s_time[i] / Tick, s_code[i],
                s_dt[i], s_up[i], c_time[k] / Tick, c_delay[k] / Tick, c_dt_error[k], promised);
  endtask

  // refresh checks
  real track_from[$], track_to[$];
  real walk_at[$];
  int  walk_bits[$];
  bit  gap_checked = 1'b0;

  // The walk's last sample: the run of samples one walk step apart that starts with the
  // first sample after the input stepped.
  function automatic int walk_end(input real from);
    int last;
    last = -1;
    for (int i = 0; i < s_time.size(); i++) begin
      if (last < 0 && s_time[i] > from) last = i;
      else if (last >= 0 && magnitude(s_time[i] - s_time[last] - WalkStep) < 1.0 && s_up[i] == s_up[last]) last = i;
      else if (last >= 0) break;
    end
    return last;
  endfunction

  // After a walk or an over-range the refresh starts three clocks after the first sample
  // that leaves room for it, and otherwise once the walk's own quiet time has passed.
  task automatic check_followed(input string name, input real from, input int bits);
    int  found, first;
    real due;
    found = -1;
    for (int r = 0; r < r_start.size() && found < 0; r++) if (r_start[r] > from) found = r;
    due = from + (bits == 6 ? WalkQuiet6 : WalkQuiet8) + Clock;
    first = -1;
    for (int i = 0; i < s_time.size() && first < 0; i++)
      if (s_time[i] > from && (i == 0 || s_time[i] - s_time[i - 1] >= 15 * Clock)) first = i;
    if (first >= 0 && s_time[first] + RoomDelay < due) due = s_time[first] + RoomDelay;
    if (verbose)
      $display("%s from %.3f us due %.3f us refresh %.3f us", name, from / Tick, due / Tick,
               found >= 0 ? r_start[found] / Tick : -1.0);
    if (!holds(found >= 0 && magnitude(r_start[found] - due) < 1.0)) begin
      if (found < 0) fail(name, from, "no refresh follows");
      else fail(name, from, $sformatf("the next refresh starts at %.3f us, due at %.3f us",
                                      r_start[found] / Tick, due / Tick));
    end
  endtask

  task automatic check_refreshes(input real end_time);
    real age, gap;
    int  last;
    for (int r = 1; r < r_start.size(); r++) begin
      gap = r_start[r] - r_start[r - 1];
      if (gap > longest_gap) longest_gap = gap;
      if (gap_checked)
        if (!holds(gap <= RefreshDue + 8 * Clock))
          fail("refresh_gap", r_start[r], $sformatf("%.3f us between refreshes", gap / Tick));
      age = r - 1 < r_end.size() ? r_start[r] - r_end[r - 1] : 0.0;
      for (int w = 0; w < track_from.size(); w++)
        if (r_start[r] >= track_from[w] && r_start[r] < track_to[w] && r_kind[r] != ModeChange)
          if (!holds(age >= RefreshArm - Clock))
            fail("tracking_refresh", r_start[r], $sformatf("refresh %.3f us after the last while tracking", age / Tick));
    end
    if (r_start.size() != 0) begin
      gap = end_time - r_start[r_start.size() - 1];
      if (gap > longest_gap) longest_gap = gap;
      if (gap_checked)
        if (!holds(gap <= RefreshDue + 8 * Clock))
          fail("refresh_gap", end_time, $sformatf("no refresh in the last %.3f us", gap / Tick));
    end

    for (int w = 0; w < walk_at.size(); w++) begin
      last = walk_end(walk_at[w]);
      if (!holds(last >= 0)) fail("walk_refresh", walk_at[w], "no walk follows the step");
      else check_followed("walk_refresh", s_time[last], walk_bits[w]);
    end
    for (int f = 0; f < overrange_fall.size(); f++) check_followed("overrange_refresh", overrange_fall[f], 8);
  endtask

  // The crossing that follows the sample starting each periodic refresh, by its offset in
  // clocks from the refresh's first edge. Every clock from two before the refresh to
  // 14 after it must be met.
  int covered_clocks = 0;

  task automatic report_collisions();
    int  k;
    bit  covered[-2:14];
    real offset;
    for (int clock = -2; clock <= 14; clock++) covered[clock] = 1'b0;
    for (int r = 1; r < r_start.size(); r++) begin
      if (r_kind[r] != AfterSample || r - 1 >= r_end.size() || r_start[r] - r_end[r - 1] < RefreshArm - Clock) continue;
      k = 0;
      while (k < c_time.size() && c_time[k] <= r_start[r] - 2 * Clock) k++;
      if (k >= c_time.size()) continue;
      offset = (c_time[k] - r_start[r]) / Clock;
      if ($floor(offset) >= -2 && $floor(offset) <= 14) covered[int'($floor(offset))] = 1'b1;
      $display("collision %s offset_clocks %.3f delay_us %.4f dt_error_ticks %.4f promised %0d",
               case_name, offset, c_delay[k] / Tick, c_dt_error[k], c_promised[k]);
    end
    for (int clock = -2; clock <= 14; clock++) begin
      if (covered[clock]) covered_clocks++;
      if (!holds(covered[clock]))
        fail("collision_cover", 0.0, $sformatf("no crossing %0d clocks after the start of a periodic refresh", clock));
    end
  endtask

  // every change of the outputs, read 1 ns after each clock edge
  int          trace_file = 0;
  logic [52:0] traced;

  task automatic open_trace();
    string trace_name;
    if (!$value$plusargs("trace=%s", trace_name)) $fatal(1, "case %s needs +trace", case_name);
    trace_file = $fopen(trace_name, "w");
    if (trace_file == 0) $fatal(1, "cannot write %s", trace_name);
    $fdisplay(trace_file, "# %s: time_us, then therm fine ota_rst park mode_sel code dt valid dir overrange",
              case_name);
  endtask

  always @(clk)
    if (trace_file != 0) begin
      #1.0;
      if (outputs() !== traced) $fdisplay(trace_file, "%.4f %b", $realtime / Tick, outputs());
      traced = outputs();
    end

  // what a case must hold to test what it is for
  int least_samples = 0, least_keep_alives = 0, least_periodic = 0;

  // summary of a case
  task automatic finish(input real end_time);
    int  periodic;
    real start_time;
    if (wave_end_time() < end_time) point(end_time, wave_end_value());
    #(end_time - $realtime);
    start_time = r_end.size() != 0 ? r_end[0] : end_time;
    build_record(start_time, start_bits);
    compare(end_time);
    check_refreshes(end_time);
    if (collisions) report_collisions();
    periodic = 0;
    for (int r = 1; r < r_start.size(); r++)
      if (r - 1 < r_end.size() && r_start[r] - r_end[r - 1] >= RefreshArm - Clock && r_kind[r] != ModeChange) periodic++;
    if (!holds(s_time.size() >= least_samples && keep_alives >= least_keep_alives && periodic >= least_periodic))
      fail("content", end_time, $sformatf("%0d samples, %0d keep-alive and %0d periodic refreshes", s_time.size(),
                                          keep_alives, periodic));
    case_report(periodic, -1);
  endtask

  // Only the failures here count: the summary line carries the case's figures, and every
  // run ends with it.
  task automatic case_report(input int periodic, input int unknown_bits);
    for (int i = 0; i < failed_names.size(); i++)
      if (failed_counts[i] > PrintLimit)
        $display("fail %s %s: %0d more failures of this check", case_name, failed_names[i],
                 failed_counts[i] - PrintLimit);
    $display({"result %s checks %0d failures %0d samples %0d crossings %0d matched %0d missed %0d",
              " keep_alives %0d refreshes %0d periodic %0d longest_refresh_gap_us %.3f delay_us %.4f",
              " late_us %.4f dt_error_ticks %.4f summed_dt_error_ticks %.4f exempt %0d",
              " exempt_delay_us %.4f exempt_dt_error_ticks %.4f collided %0d covered_clocks %0d",
              " unknown_output_bits %0d simulated_us %.3f"},
             case_name, checks, failures, s_time.size(), c_time.size(), matched, missed, keep_alives,
             r_start.size(), periodic, longest_gap / Tick, worst_delay / Tick, worst_late / Tick,
             worst_dt_error, worst_sum_error, exempt, exempt_delay / Tick, exempt_dt_error, collided,
             covered_clocks, unknown_bits, $realtime / Tick);
    if (record_file != 0) $fclose(record_file);
    if (trace_file != 0) $fclose(trace_file);
    $finish;
  endtask

  task automatic open_record();
    if (!$value$plusargs("record=%s", record_name)) return;
    record_file = $fopen(record_name, "w");
    if (record_file == 0) $fatal(1, "cannot write %s", record_name);
    $fdisplay(record_file, "# %s: time_us code dt up, then crossing_us delay_us dt_error_ticks promised", case_name);
  endtask

  `include "cases.svh"

  // the run stops at a limit of simulated time
  real limit;

  initial begin
    if (!$value$plusargs("limit_us=%f", limit)) limit = 100e3;
    #(limit * Tick);
    $display("timeout %s at %.3f us of simulated time", case_name, $realtime / Tick);
    $fatal(1, "time limit");
  end

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case given");
    if (!$value$plusargs("tolerance=%f", tolerance)) tolerance = 0.5e-3;
    run_case(case_name);
  end

endmodule
