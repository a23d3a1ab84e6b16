// fsinv_x4: written by nodal_slice.build; do not edit
`timescale 1ns/1ps

module fsinv_x4 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    // cell_rise and cell_fall of nodal_slice_tt_3p3V_25C.lib at 0.504 pF and 0.12 ns input slew
    (A => Y) = (0.223674, 0.290115);
  endspecify
endmodule
