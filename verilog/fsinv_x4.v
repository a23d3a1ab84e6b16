// fsinv_x4: written by nodal_slice.build; do not edit
`timescale 1ns/1ps

module fsinv_x4 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
