// cases, included in controller_bench

task automatic track(input real from, input real to);
  track_from.push_back(from);
  track_to.push_back(to);
endtask

task automatic expect_overrange(input real from, input real to, input bit value);
  or_from.push_back(from);
  or_to.push_back(to);
  or_value.push_back(value);
endtask

// an input step, or the power-up, that the loop must walk
task automatic walk(input real when, input int bits);
  walk_at.push_back(when);
  walk_bits.push_back(bits);
endtask

// fixed-seed xorshift, so that the intervals do not depend on the simulator
int unsigned random_state = 32'h2545f491;

function automatic real uniform();
  random_state ^= random_state << 13;
  random_state ^= random_state >> 17;
  random_state ^= random_state << 5;
  return random_state / 4294967296.0;
endfunction

// Ten periods of a 2 kHz sine of 63.2 LSB around half an LSB above mid-scale move up to
// 0.8 LSB/us, close to the fastest that the loop tracks, with intervals from 1.25 us to
// about 20 us at the peaks, which stop 0.3 LSB short of a level.
task automatic case_sine();
  real start, period, amplitude, stop;
  start = 20.0 * Tick;
  period = 500.0 * Tick;
  amplitude = 63.2 * Lsb;
  stop = start + 10 * period;
  point(0.0, 0.5 * Lsb);
  for (real t = start; t <= stop + 0.001; t += 250.0)
    point(t, 0.5 * Lsb + amplitude * $sin(2.0 * 3.14159265358979 * (t - start) / period));
  track(start, stop);
  power_up(1'b0);
  finish(stop + 5.0 * Tick);
endtask

// ramps to 1.05 of full scale both ways at 0.5 LSB/us, each end held 300 us, ending half
// an LSB above mid-scale
task automatic case_overrange();
  real slope, high, t, top_at, bottom_at, rest;
  slope = 0.5 * Lsb / Tick;
  high = 1.05 * 0.6;
  rest = 0.5 * Lsb;
  t = 20.0 * Tick;
  point(0.0, 0.0);
  point(t, 0.0);
  track(t, t + 250.0 * Tick);
  t += high / slope;
  point(t, high);
  top_at = (level(255) + Lsb) / slope + 20.0 * Tick;
  expect_overrange(40.0 * Tick, top_at - 4.0 * Tick, 1'b0);
  expect_overrange(top_at + 2.0 * Tick, t + 300.0 * Tick, 1'b1);
  t += 300.0 * Tick;
  point(t, high);
  expect_overrange(t + (high - level(255)) / slope + 4.0 * Tick, t + (high + level(0) + 2 * Lsb) / slope, 1'b0);
  track(t + (high - level(255)) / slope + 40.0 * Tick, t + (high - level(0) - Lsb) / slope);
  bottom_at = t + (high - level(0) + Lsb) / slope;
  t += 2.0 * high / slope;
  point(t, -high);
  expect_overrange(bottom_at + 2.0 * Tick, t + 300.0 * Tick, 1'b1);
  t += 300.0 * Tick;
  point(t, -high);
  expect_overrange(t + (high + level(0)) / slope + 4.0 * Tick, t + (high + rest) / slope, 1'b0);
  t += (high + rest) / slope;
  point(t, rest);
  power_up(1'b0);
  finish(t + 30.0 * Tick);
endtask

// An 8-bit staircase at 2 us. Once the periodic refresh is due, the crossing after the
// sample that starts it is moved to 0.6 clock past each of the clocks from that sample's
// own edge to 17 clocks after it, one offset for each refresh, so that crossings fall on
// every clock of the refresh and just after it. A crossing that comes before the refresh
// starts puts it off to a later sample.
task automatic case_collisions();
  real interval, next, sample, last;
  int  offset, seen, refreshes, low, high;
  bit  rising, moved;
  interval = 16 * Clock;
  last = 18 * (RefreshDue + 50.0 * Tick);
  low = 96;
  high = 160;
  rising = 1'b1;
  moved = 1'b0;
  collisions = 1'b1;
  promise_rule = 1'b1;
  stair_start(128, 1'b1, 1, 0.0);
  fork
    power_up(1'b0);
  join_none
  next = 20.0 * Tick + 0.3 * Clock;
  offset = 0;
  track(next, 1e12);
  // a controller that never gives the refresh room ends the case at the last time
  while (offset <= 17 && next < last) begin
    if (rising && stair_code >= high) rising = 1'b0;
    if (!rising && stair_code <= low) rising = 1'b1;
    seen = s_time.size();
    stair_step(next, rising, 1);
    next += interval;
    // the sample of this step, then the place of the next crossing
    while (s_time.size() == seen && $realtime < next - 2.0 * Clock) @(negedge clk);
    if (moved && r_start.size() > refreshes) begin
      moved = 1'b0;
      offset++;
    end
    if (!moved && s_time.size() > seen && r_end.size() != 0) begin
      sample = s_time[s_time.size() - 1];
      if (sample + RoomDelay - r_end[r_end.size() - 1] >= RefreshArm + Clock) begin
        next = sample + (offset + 0.6) * Clock;
        moved = 1'b1;
        refreshes = r_start.size();
      end
    end
  end
  finish(next + 20.0 * Tick);
endtask

// Mode changes both ways at eight clock phases, with the residue about half a 6-bit LSB
// from the level that the 6-bit code keeps. The input moves to its next value at
// 0.5 LSB/us before each pair of changes, after the power-up walk and its refresh.
task automatic case_modes();
  real t, first, residues[4], value, move;
  int  bases[2];
  residues[0] = 2.2;
  residues[1] = 1.8;
  residues[2] = -1.8;
  residues[3] = -2.2;
  bases[0] = 160;
  bases[1] = 148;
  point(0.0, level(bases[0]) + residues[0] * Lsb);
  walk(Release, 8);
  first = 60.0 * Tick;
  t = first;
  for (int r = 0; r < 4; r++)
    for (int phase = 0; phase < 8; phase++) begin
      value = level(bases[(r * 8 + phase + 1) % 2]) + residues[r] * Lsb;
      move = magnitude(value - wave_end_value()) / (0.5 * Lsb / Tick);
      point(t, wave_end_value());
      point(t + move, value);
      track(t, t + 28.0 * Tick);
      t += 70.0 * Tick;
    end
  fork
    power_up(1'b0);
  join_none
  t = first;
  for (int i = 0; i < 32; i++) begin
    #(t + 30.0 * Tick + (i % 8) * Clock / 8 - $realtime) mode6 = 1'b1;
    #(20.0 * Tick) mode6 = 1'b0;
    t += 70.0 * Tick;
  end
  finish(t);
endtask

// constant intervals of 2 + k/8 us, or fixed-seed random intervals when k is negative
task automatic case_intervals(input int fraction, input int steps);
  real t, interval;
  int  low, high;
  bit  rising;
  low = 40;
  high = 216;
  rising = 1'b1;
  promise_rule = fraction < 0;
  stair_start(128, 1'b1, 1, 0.0);
  t = 20.0 * Tick + (fraction < 0 ? 0 : fraction) * 0.37 * Clock;
  for (int i = 0; i < steps; i++) begin
    if (fraction >= 0) begin
      if (rising && stair_code >= high) rising = 1'b0;
      if (!rising && stair_code <= low) rising = 1'b1;
      interval = (16 + fraction) * Clock;
    end else begin
      if (uniform() < 0.25) rising = !rising;
      if (stair_code >= high) rising = 1'b0;
      if (stair_code <= low) rising = 1'b1;
      interval = uniform() < 0.9 ? (1.0 + 3.0 * uniform()) * Tick : (4.0 + 36.0 * uniform()) * Tick;
    end
    stair_step(t, rising, 1);
    t += interval;
  end
  track(20.0 * Tick, t);
  power_up(1'b0);
  finish(t + 10.0 * Tick);
endtask

// A triangle at a steady slope in LSB of the mode per us, from mid-scale up to near the
// top, down to near the bottom and back, with each turn half a step past a level.
task automatic case_slope(input int bits, input real slope, input real phase);
  real t, stop, value, target, rate;
  int  step, low, high;
  bit  rising;
  step = bits == 6 ? 4 : 1;
  low = bits == 6 ? 8 : 30;
  high = bits == 6 ? 248 : 226;
  rate = slope * step * Lsb / Tick;
  t = 30.0 * Tick + phase;
  stop = t + 330.0 * Tick;
  value = level(128) + 0.5 * step * Lsb;
  point(0.0, value);
  point(t, value);
  rising = 1'b1;
  while (t < stop) begin
    target = rising ? level(high) + 0.5 * step * Lsb : level(low) - 0.5 * step * Lsb;
    // the last piece ends half a step past a level, near the stop
    if (t + (rising ? target - value : value - target) / rate > stop) begin
      target = value + (rising ? 1 : -1) * rate * (stop - t);
      target = level(128 + step * $rtoi($floor((target / Lsb) / step))) + 0.5 * step * Lsb;
      t += magnitude(target - value) / rate;
      stop = t;
    end else begin
      t += (rising ? target - value : value - target) / rate;
    end
    point(t, target);
    value = target;
    rising = !rising;
  end
  track(30.0 * Tick, stop);
  every_delay = 1'b1;
  power_up(bits == 6);
  finish(stop + 5.0 * Tick);
endtask

// Steps of the input that the loop walks. The first goes on as a ramp of 0.05 LSB/us
// (8-bit LSB in either mode), whose next crossing must come before the walk's refresh
// and start it. After the second the input stays still, so its refresh comes after the
// walk's quiet time. A slow ramp follows, tracked without a refresh.
task automatic case_walk(input int bits);
  int  step, up_steps, down_steps;
  real value, slow, quiet, t;
  step = bits == 6 ? 4 : 1;
  up_steps = bits == 6 ? 24 : 60;
  down_steps = bits == 6 ? 25 : 100;
  slow = 0.05 * Lsb / Tick;
  quiet = bits == 6 ? WalkQuiet6 : WalkQuiet8;
  value = level(128) + 0.5 * step * Lsb;
  point(0.0, value);
  t = 30.0 * Tick;
  point(t, value);
  value += up_steps * step * Lsb;
  point(t + 2.0, value);
  walk(t, bits);
  t += up_steps * WalkStep + quiet + 10.0 * Tick;
  value += slow * (t - 30.0 * Tick - 2.0);
  point(t, value);
  value -= down_steps * step * Lsb;
  point(t + 2.0, value);
  walk(t, bits);
  t += down_steps * WalkStep + quiet + 10.0 * Tick;
  point(t, value);
  track(t, t + 60.0 * Tick);
  t += 60.0 * Tick;
  point(t, value + 0.3 * step * Lsb * 60.0);
  power_up(bits == 6);
  finish(t + 5.0 * Tick);
endtask

// An input left idle after the power-up walk, for the keep-alive samples. Its refreshes
// must come at most 200 us apart, the time over which droop is specified.
task automatic case_idle();
  point(0.0, level(165) + 0.5 * Lsb);
  walk(Release, 8);
  gap_checked = 1'b1;
  power_up(1'b0);
  finish(1000.0 * Tick);
endtask

// The same input with rst_n rising at one of eight offsets across one clock period, the
// first in the instant of the edge at 2.4375 us: a walk up of 22 steps and its refresh, a
// ramp down across 20 levels at 0.5 LSB/us from 50 us, then an idle input through the
// periodic refresh and a keep-alive sample. Every run must give the same outputs at the
// same edges, which benches/logic.py compares.
task automatic case_release(input int eighth);
  real t;
  release_time = FirstEdge + 19 * Clock + eighth * Clock / 8;
  open_trace();
  point(0.0, level(150) + 0.5 * Lsb);
  walk(release_time, 8);
  t = 50.0 * Tick;
  point(t, level(150) + 0.5 * Lsb);
  t += 42.0 * Tick;
  point(t, level(130) - 0.5 * Lsb);
  track(t - 42.0 * Tick, t);
  gap_checked = 1'b1;
  least_samples = 43;
  least_keep_alives = 1;
  least_periodic = 1;
  power_up(1'b0);
  finish(370.0 * Tick);
endtask

// Reset held from time zero with the clock running and the inputs driven, then a second
// reset during a walk with the mode pin changing under it. Every output bit is read one
// nanosecond after each clock edge and after each reset edge, to the end of the run.
logic [52:0] unknown_bits = '0;
int          checked_edges = 0;

task automatic read_outputs(input bit held);
  logic [52:0] value;
  value = outputs();
  checked_edges++;
  for (int i = 0; i < 53; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) unknown_bits[i] = 1'b1;
  if (held)
    if (!holds(park === 1'b1 && ota_rst === 1'b1 && valid === 1'b0 && overrange === 1'b0 && code === 8'd128
               && therm === 15'h00ff && fine === 16'h0001 && dt === 8'd0 && mode_sel === 1'b0))
      fail("reset_value", $realtime, $sformatf("outputs %h while reset is held", value));
endtask

task automatic case_reset();
  real fall, rise, stop;
  fall = 40.03 * Tick;
  rise = 43.77 * Tick;
  stop = 100.0 * Tick;
  point(0.0, 0.0);
  point(39.0 * Tick, 0.0);
  point(39.0 * Tick + 2.0, 50 * Lsb);
  point(stop, 50 * Lsb);
  mode6 = 1'b1;
  fork
    forever begin
      @(clk or rst_n);
      #1.0;
      read_outputs(!rst_n);
    end
  join_none
  power_up(1'b1);
  #(fall - $realtime) rst_n = 1'b0;
  #(41.0 * Tick - $realtime) mode6 = 1'b0;
  #(rise - $realtime) rst_n = 1'b1;
  #(stop - $realtime);
  if (!holds(unknown_bits == 0))
    fail("unknown_output", stop, $sformatf("%0d output bits were unknown after reset", $countones(unknown_bits)));
  if (!holds(checked_edges > 1000)) fail("reset_reads", stop, $sformatf("outputs read at %0d edges", checked_edges));
  if (!holds(s_time.size() > 20)) fail("reset_restart", stop, $sformatf("%0d samples in the run", s_time.size()));
  case_report(0, $countones(unknown_bits));
endtask

task automatic run_case(input string name);
  int  number;
  real value, shift;
  if (name == "D2_fraction") begin
    if (!$value$plusargs("fraction=%d", number)) $fatal(1, "D2_fraction needs +fraction");
    case_name = $sformatf("D2_fraction%0d", number);
  end else if (name == "release") begin
    if (!$value$plusargs("eighth=%d", number) || number < 0 || number > 7)
      $fatal(1, "release needs +eighth from 0 to 7");
    case_name = $sformatf("release%0d", number);
  end else if (name == "D7_slope") begin
    if (!$value$plusargs("bits=%d", number) || !$value$plusargs("slope=%f", value))
      $fatal(1, "D7_slope needs +bits and +slope");
    case_name = $sformatf("D7_%0dbit_%.2f", number, value);
  end
  open_record();
  if (name == "R4_sine") case_sine();
  else if (name == "R5_overrange") case_overrange();
  else if (name == "R10_collisions") case_collisions();
  else if (name == "R12_modes") case_modes();
  else if (name == "D2_fraction") case_intervals(number, 10000);
  else if (name == "D2_random") case_intervals(-1, 10000);
  else if (name == "D7_slope") begin
    if (!$value$plusargs("phase=%f", shift)) shift = 0.0;
    case_slope(number, value, shift * Clock);
  end
  else if (name == "walk8") case_walk(8);
  else if (name == "walk6") case_walk(6);
  else if (name == "idle") case_idle();
  else if (name == "reset") case_reset();
  else if (name == "release") case_release(number);
  else $fatal(1, "unknown case %s", name);
endtask
