`timescale 1ns / 1ps

// Ideal stand-in for the real-number front end, with the same pins. The residue is the
// input minus the array level, held at zero while the array is parked or the OTA is in
// reset. Each window comparator fires one LSB of the selected mode from the level and
// follows its input after a fixed delay in both directions.
module frontend #(
    parameter real Lsb = 0.6 / 128,
    parameter real Delay = 150.0
) (
    input  real         vinp,
    input  real         vinn,
    input  logic [4:0]  trim_up,
    input  logic [4:0]  trim_dn,
    input  logic [14:0] therm,
    input  logic [15:0] fine,
    input  logic        ota_rst,
    input  logic        park,
    input  logic        mode_sel,
    output logic        up,
    output logic        dn
);

  real delay;

  initial begin
    if (!$value$plusargs("frontend_delay=%f", delay)) delay = Delay;
    $display("parameter frontend_delay_ns = %g", delay);
  end

  // array level
  real level;

  always @(therm or fine) begin
    int shown;
    shown = 0;
    for (int i = 0; i < 15; i++) if (therm[i]) shown += 16;
    for (int j = 0; j < 16; j++) if (fine[j]) shown += j;
    level = (shown - 128) * Lsb;
  end

  // residue and window
  real vin, residue, window;
  logic held;

  always @(vinp or vinn) vin = vinp - vinn;
  always @(park or ota_rst) held = park || ota_rst;
  always @(mode_sel) window = mode_sel ? 4 * Lsb : Lsb;

  // An input that moves between updates crosses a threshold inside the last update
  // interval, so the crossing is interpolated there before the delay is added. A crossing
  // caused by the array or the park switches happens at once.
  real last_time = 0.0, last_vin = 0.0, last_level = 0.0, changed_time = 0.0;
  logic last_held = 1'b1, up_raw = 1'b0, dn_raw = 1'b0;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  function automatic real crossed_at(input real threshold, input real now);
    real previous, moment;
    previous = held ? 0.0 : last_vin - level;
    if ((residue > threshold) == (previous > threshold) || vin == last_vin) return now;
    moment = last_time + (threshold + level - last_vin) * (now - last_time) / (vin - last_vin);
    return moment < changed_time ? changed_time : moment;
  endfunction

  always @(vin or level or held or window) begin
    real now, when;
    logic up_next, dn_next;
    now = $realtime;
    if (level != last_level || held != last_held) changed_time = now;
    last_level = level;
    last_held = held;
    residue = held ? 0.0 : vin - level;
    up_next = residue > window;
    dn_next = residue < -window;
    if (up_next != up_raw) begin
      when = crossed_at(window, now) + delay - now;
      up_raw = up_next;
      up <= #(when > 0.0 ? when : 0.0) up_next;
    end
    if (dn_next != dn_raw) begin
      when = crossed_at(-window, now) + delay - now;
      dn_raw = dn_next;
      dn <= #(when > 0.0 ? when : 0.0) dn_next;
    end
    if (vin != last_vin) begin
      last_time = now;
      last_vin = vin;
    end
  end

endmodule
