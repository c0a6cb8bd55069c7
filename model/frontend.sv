`timescale 1ns / 1ps

module frontend (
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

  real vin, coarse_level, coarse_settle, fine_level, fine_settle, difference;

  assign vin = vinp - vinn;

  array levels (
      .therm        (therm),
      .fine         (fine),
      .coarse_level (coarse_level),
      .coarse_settle(coarse_settle),
      .fine_level   (fine_level),
      .fine_settle  (fine_settle)
  );

  residue amplifier (
      .vin          (vin),
      .coarse_level (coarse_level),
      .coarse_settle(coarse_settle),
      .fine_level   (fine_level),
      .fine_settle  (fine_settle),
      .ota_rst      (ota_rst),
      .park         (park),
      .value        (difference)
  );

  window comparators (
      .residue (difference),
      .mode_sel(mode_sel),
      .trim_up (trim_up),
      .trim_dn (trim_dn),
      .up      (up),
      .dn      (dn)
  );

endmodule
