// -----------------------------------------------------------------------------
// trimreg.sv
// Gain trim decoder, combinational
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trimreg (
  input  logic       en,
  input  logic [3:0] trim,
  output logic [1:0] fine,
  output logic [1:0] fine_n,
  output logic [2:0] coarse,
  output logic [2:0] coarse_n
);

  // 2 dB section: TRIM3:2 as a thermometer of three unit groups
  logic [2:0] thermometer;

  assign thermometer[0] = trim[3] | trim[2];
  assign thermometer[1] = trim[3];
  assign thermometer[2] = trim[3] & trim[2];

  // fine and coarse close the switches that put a trim unit into the signal
  // path, so EN low opens all of them. Their complements park the units that
  // are out: they hold a fine unit's gate low and steer a coarse group's
  // current to the dump, and so are high while EN is low.
  assign fine     = trim[1:0] & {2{en}};
  assign fine_n   = ~fine;
  assign coarse   = thermometer & {3{en}};
  assign coarse_n = ~coarse;

endmodule
