`timescale 1ns / 1ps

module comparator #(
    parameter string Name = "up",
    parameter real Offset = 0.0,
    parameter real TrimStep = 1.25e-3,
    parameter real Tau = 50e-9,
    parameter real Delay = 20e-9,
    parameter real Limit = 10e-3
) (
    input  real        difference,
    input  real        reference,
    input  logic [4:0] trim,
    output logic       out
);

  real offset, trim_step, tau, delay, limit;

  initial begin
    if (!$value$plusargs({"comparator_", Name, "_offset=%f"}, offset)) offset = Offset;
    if (!$value$plusargs({"comparator_", Name, "_trim_step=%f"}, trim_step)) trim_step = TrimStep;
    if (!$value$plusargs({"comparator_", Name, "_tau=%f"}, tau)) tau = Tau;
    if (!$value$plusargs({"comparator_", Name, "_delay=%f"}, delay)) delay = Delay;
    if (!$value$plusargs({"comparator_", Name, "_limit=%f"}, limit)) limit = Limit;
    $display("parameter comparator_%s_offset = %g", Name, offset);
    $display("parameter comparator_%s_trim_step = %g", Name, trim_step);
    $display("parameter comparator_%s_tau = %g", Name, tau);
    $display("parameter comparator_%s_delay = %g", Name, delay);
    $display("parameter comparator_%s_limit = %g", Name, limit);
  end

  // trim in signed units, t4 high raises the threshold
  real threshold;

  assign threshold = reference + offset + (trim[4] ? 1.0 : -1.0) * trim[3:0] * trim_step;

  function automatic real clipped(input real value);
    return value > limit ? limit : value < -limit ? -limit : value;
  endfunction

  // The first stage settles as one pole towards the clipped overdrive, exactly for an
  // overdrive that moves linearly between updates. The output follows its sign after the
  // delay of the gain stage and inverters.
  real stage = 0.0, target = 0.0, last = 0.0;
  logic decided = 1'b0;

  initial out = 1'b0;

  always @(difference or threshold) begin
    real now, span, reached, slope, previous, crossed;
    now = $realtime * 1e-9;
    span = now - last;
    reached = clipped(difference - threshold);
    previous = stage;
    if (span > 0.0) begin
      slope = (reached - target) / span;
      stage = reached - slope * tau + (stage - target + slope * tau) * $exp(-span / tau);
    end
    target = reached;
    last = now;

    // the sign change is placed between updates, then delayed
    if ((stage > 0.0) != decided) begin
      decided = stage > 0.0;
      crossed = span > 0.0 && previous != stage ? now - span * stage / (stage - previous) : now;
      out <= #((crossed + delay - now > 0.0 ? crossed + delay - now : 0.0) * 1e9) decided;
    end
  end

endmodule
