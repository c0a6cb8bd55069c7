`timescale 1ns / 1ps

module array #(
    parameter real Lsb = 0.6 / 128
) (
    input  logic [14:0] therm,
    input  logic [15:0] fine,
    output real         coarse_level,
    output real         coarse_settle,
    output real         fine_level,
    output real         fine_settle
);

  real  unit_step [0:14];
  real  tap_level [0:15];
  real  tap_settle [0:15];
  real  middle, given;
  event ready;

  // levels referred to the differential input
  initial begin
    for (int i = 0; i < 15; i++)
      unit_step[i] = $value$plusargs($sformatf("array_unit%0d=%%f", i), given) ? given : 16 * Lsb;
    for (int j = 0; j < 16; j++)
      tap_level[j] = $value$plusargs($sformatf("array_fine%0d=%%f", j), given) ? given : j * Lsb;
    for (int j = 0; j < 16; j++)
      tap_settle[j] = $value$plusargs($sformatf("array_settle%0d=%%f", j), given) ? given : 0.0;
    for (int i = 0; i < 15; i++) $display("parameter array_unit%0d = %g", i, unit_step[i]);
    for (int j = 0; j < 16; j++) $display("parameter array_fine%0d = %g", j, tap_level[j]);
    for (int j = 0; j < 16; j++) $display("parameter array_settle%0d = %g", j, tap_settle[j]);

    // mid-scale, eight units and tap 0, is zero
    middle = tap_level[0];
    for (int i = 0; i < 8; i++) middle += unit_step[i];
    #0 -> ready;
  end

  // Each unit adds its own step and the fine cap the level of its tap, so a unit or tap
  // that is off moves every code that uses it. The level of each part arrives settle
  // seconds after the array's own delay: a tap's through the string's resistance there,
  // and the units' through the references, as tap 0's.
  always @(therm or ready) begin
    real sum;
    sum = -middle;
    for (int i = 0; i < 15; i++) if (therm[i]) sum += unit_step[i];
    coarse_settle = tap_settle[0];
    coarse_level = sum;
  end

  always @(fine or ready) begin
    real sum, late;
    sum = 0.0;
    late = 0.0;
    for (int j = 0; j < 16; j++)
      if (fine[j]) begin
        sum += tap_level[j];
        late = tap_settle[j];
      end
    fine_settle = late;
    fine_level = sum;
  end

endmodule
