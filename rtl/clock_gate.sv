`timescale 1ns / 1ps

// The kit's integrated clock gate under synthesis, and the same latch and AND gate in
// simulation. The latch is open while the clock is low, so the gated clock never glitches.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated)
  );
`else
  logic enabled;

  always_latch if (!clk) enabled = enable;

  assign gated = clk && enabled;
`endif

endmodule
