`timescale 1ns / 1ps

module window #(
    parameter real Reference8 = 2 * 0.6 / 128,
    parameter real Reference6 = 8 * 0.6 / 128
) (
    input  real        residue,
    input  logic       mode_sel,
    input  logic [4:0] trim_up,
    input  logic [4:0] trim_dn,
    output logic       up,
    output logic       dn
);

  real reference8_up, reference6_up, reference8_dn, reference6_dn;

  initial begin
    if (!$value$plusargs("window_reference8_up=%f", reference8_up)) reference8_up = Reference8;
    if (!$value$plusargs("window_reference6_up=%f", reference6_up)) reference6_up = Reference6;
    if (!$value$plusargs("window_reference8_dn=%f", reference8_dn)) reference8_dn = Reference8;
    if (!$value$plusargs("window_reference6_dn=%f", reference6_dn)) reference6_dn = Reference6;
    $display("parameter window_reference8_up = %g", reference8_up);
    $display("parameter window_reference6_up = %g", reference6_up);
    $display("parameter window_reference8_dn = %g", reference8_dn);
    $display("parameter window_reference6_dn = %g", reference6_dn);
  end

  // ladder taps by mode, the down comparator on the inverted residue
  real reference_up, reference_dn, inverted;

  assign reference_up = mode_sel ? reference6_up : reference8_up;
  assign reference_dn = mode_sel ? reference6_dn : reference8_dn;
  assign inverted = -residue;

  comparator #(.Name("up")) up_comparator (
      .difference(residue),
      .reference (reference_up),
      .trim      (trim_up),
      .out       (up)
  );

  comparator #(.Name("dn")) dn_comparator (
      .difference(inverted),
      .reference (reference_dn),
      .trim      (trim_dn),
      .out       (dn)
  );

endmodule
