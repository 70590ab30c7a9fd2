// uvkeep standard cells: behavioural models with path delays from uvkeep__tt_025C_1v80.
// Ports in declared pin order; compile with -gspecify for the delays.
`timescale 1ns / 10fs
`default_nettype none

`celldefine
module INV_2 (A, Y, VPWR, VGND);
  input A;
  output Y;
  input VPWR;
  input VGND;
`ifdef USE_POWER_PINS
  assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? ~A : 1'bx;
`else
  assign Y = ~A;
`endif
  // (rise, fall) from uvkeep__tt_025C_1v80 cell_rise / cell_fall at 0.04 ns, 0.01 pF
  specify
    (A -=> Y) = (0.04610, 0.04177);
  endspecify
endmodule
`endcelldefine

`celldefine
module TAP_1 (VPWR, VGND);
  input VPWR;
  input VGND;
  // tap cell: no logic
endmodule
`endcelldefine

`celldefine
module FILL_1 (VPWR, VGND);
  input VPWR;
  input VGND;
  // fill cell: no logic
endmodule
`endcelldefine

`default_nettype wire
