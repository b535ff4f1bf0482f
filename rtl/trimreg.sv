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

  // The fine units steer their current to the output (fine) or away from it
  // (fine_n), so both open while EN is low. The coarse units are switched at
  // the gate, and coarse_n holds each gate low while its group is off.
  assign fine     = trim[1:0] & {2{en}};
  assign fine_n   = ~trim[1:0] & {2{en}};
  assign coarse   = thermometer & {3{en}};
  assign coarse_n = ~coarse;

endmodule
