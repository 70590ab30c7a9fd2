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

// C2_1 Y: next-state rule (A&B)|(Y&(A|B)) (Y is the held value)
primitive uvkeep_C2_1_Y (Y, A, B);
  output Y;
  reg Y;
  input A;
  input B;
  table
  // A B : Y : Y+
    0 0 : 0 : 0;
    0 0 : 1 : 0;
    0 0 : x : 0;
    0 1 : 0 : 0;
    0 1 : 1 : 1;
    0 1 : x : x;
    0 x : 0 : 0;
    0 x : 1 : x;
    0 x : x : x;
    1 0 : 0 : 0;
    1 0 : 1 : 1;
    1 0 : x : x;
    1 1 : 0 : 1;
    1 1 : 1 : 1;
    1 1 : x : 1;
    1 x : 0 : x;
    1 x : 1 : 1;
    1 x : x : x;
    x 0 : 0 : 0;
    x 0 : 1 : x;
    x 0 : x : x;
    x 1 : 0 : x;
    x 1 : 1 : 1;
    x 1 : x : x;
    x x : 0 : x;
    x x : 1 : x;
    x x : x : x;
  endtable
endprimitive

`celldefine
module C2_1 (A, B, Y, VPWR, VGND);
  input A;
  input B;
  output Y;
  input VPWR;
  input VGND;
  wire Y_state;
  uvkeep_C2_1_Y state_Y (Y_state, A, B);
`ifdef USE_POWER_PINS
  assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? Y_state : 1'bx;
`else
  assign Y = Y_state;
`endif
  // (rise, fall) from uvkeep__tt_025C_1v80 cell_rise / cell_fall at 0.04 ns, 0.005 pF
  specify
    (A +=> Y) = (0.16895, 0.16783);
    (B +=> Y) = (0.16098, 0.17401);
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
