`timescale 1ns / 1ps

// ngspice's Icarus bridge hangs on a vector wider than 32 bits, so the pins
// leave in two output vectors, first pin in the highest bit
module controller_cosim (
    input  logic [4:0]  pins_in,
    output logic [31:0] array_out,
    output logic [20:0] word_out
);

  logic [14:0] therm;
  logic [15:0] fine;
  logic        ota_rst, park, mode_sel, valid, dir, overrange;
  logic [7:0]  code, dt;

  controller core (
      .clk      (pins_in[4]),
      .rst_n    (pins_in[3]),
      .mode6    (pins_in[2]),
      .up       (pins_in[1]),
      .dn       (pins_in[0]),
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

  assign array_out = {therm, fine, ota_rst};
  assign word_out  = {park, mode_sel, code, dt, valid, dir, overrange};

endmodule
