`timescale 1ns / 1ps

module residue #(
    parameter real Gain = 2.0,
    parameter real TauInput = 60e-9,
    parameter real DelayInput = 0.0,
    parameter real TauArray = 60e-9,
    parameter real DelayArray = 0.0,
    parameter real Offset = 0.0,
    parameter real Droop = 0.0,
    parameter real Step = 2e-9,
    parameter real IdleStep = 100e-9,
    parameter real Busy = 1e-6,
    parameter real Jump = 0.5e-3
) (
    input  real  vin,
    input  real  coarse_level,
    input  real  coarse_settle,
    input  real  fine_level,
    input  real  fine_settle,
    input  logic ota_rst,
    input  logic park,
    output real  value
);

  real gain, tau_input, delay_input, tau_array, delay_array, offset, droop, step, idle_step, busy, jump;

  initial begin
    if (!$value$plusargs("residue_gain=%f", gain)) gain = Gain;
    if (!$value$plusargs("residue_tau_input=%f", tau_input)) tau_input = TauInput;
    if (!$value$plusargs("residue_delay_input=%f", delay_input)) delay_input = DelayInput;
    if (!$value$plusargs("residue_tau_array=%f", tau_array)) tau_array = TauArray;
    if (!$value$plusargs("residue_delay_array=%f", delay_array)) delay_array = DelayArray;
    if (!$value$plusargs("residue_offset=%f", offset)) offset = Offset;
    if (!$value$plusargs("residue_droop=%f", droop)) droop = Droop;
    if (!$value$plusargs("residue_step=%f", step)) step = Step;
    if (!$value$plusargs("residue_idle_step=%f", idle_step)) idle_step = IdleStep;
    if (!$value$plusargs("residue_busy=%f", busy)) busy = Busy;
    if (!$value$plusargs("residue_jump=%f", jump)) jump = Jump;
    $display("parameter residue_gain = %g", gain);
    $display("parameter residue_tau_input = %g", tau_input);
    $display("parameter residue_delay_input = %g", delay_input);
    $display("parameter residue_tau_array = %g", tau_array);
    $display("parameter residue_delay_array = %g", delay_array);
    $display("parameter residue_offset = %g", offset);
    $display("parameter residue_droop = %g", droop);
    $display("parameter residue_step = %g", step);
    $display("parameter residue_idle_step = %g", idle_step);
    $display("parameter residue_busy = %g", busy);
    $display("parameter residue_jump = %g", jump);
  end

  // path delays, each part of the array's level after its own settling
  real input_late, coarse_late, fine_late, level_late;
  logic park_late;

  function automatic real array_late(input real settle);
    return delay_array + settle > 0.0 ? (delay_array + settle) * 1e9 : 0.0;
  endfunction

  always @(vin) input_late <= #(delay_input * 1e9) vin;
  always @(park) park_late <= #(delay_input * 1e9) park;
  always @(coarse_level) coarse_late <= #(array_late(coarse_settle)) coarse_level;
  always @(fine_level) fine_late <= #(array_late(fine_settle)) fine_level;
  always @(coarse_late or fine_late) level_late = coarse_late + fine_late;

  // Updates come every step for a while after anything that moves the residue fast, and
  // otherwise with each input change and at least every idle step, which keeps a slow
  // sine cheap to run.
  logic tick = 1'b0, idle_tick = 1'b0;
  real  busy_until = 0.0, last_input = 0.0;
  event wake;

  always @(level_late or park_late or ota_rst) begin
    busy_until = $realtime * 1e-9 + busy;
    -> wake;
  end

  always @(input_late) begin
    if (input_late - last_input > jump || last_input - input_late > jump) begin
      busy_until = $realtime * 1e-9 + busy;
      -> wake;
    end
    last_input = input_late;
  end

  initial begin
    #0;
    forever begin
      @(wake);
      while ($realtime * 1e-9 < busy_until) #(step * 1e9) tick = ~tick;
    end
  end

  initial begin
    #0;
    forever #(idle_step * 1e9) idle_tick = ~idle_tick;
  end

  // settling between updates
  real  input_state = 0.0, array_state = 0.0;
  real  input_target = 0.0, array_target = 0.0;
  real  input_reference = 0.0, array_reference = 0.0;
  real  opened = 0.0, last = 0.0;
  logic parked = 1'b1;

  always @(tick or idle_tick or input_late or level_late or park_late or ota_rst) begin
    real now, span, slope, reached;
    now = $realtime * 1e-9;
    span = now - last;

    // C_IN sits on vcm while parked
    reached = parked ? 0.0 : input_late;
    if (span > 0.0) begin
      // exact for an input that moves linearly and an array level that steps
      slope = (reached - input_target) / span;
      input_state = reached - slope * tau_input
                    + (input_state - input_target + slope * tau_input) * $exp(-span / tau_input);
      array_state = array_target + (array_state - array_target) * $exp(-span / tau_array);
    end
    parked = park_late;
    input_target = parked ? 0.0 : input_late;
    array_target = level_late;
    last = now;

    // the reset switches hold the residue, and leave their charge when they open
    if (ota_rst) begin
      input_reference = input_state;
      array_reference = array_state;
      opened = now;
    end
    // outn - outp = gain (vin - level) from the reset, plus the switches' offset and droop
    value = gain * ((input_state - input_reference) - (array_state - array_reference))
            + (ota_rst ? 0.0 : offset + droop * (now - opened));
  end

endmodule
