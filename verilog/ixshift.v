// Ixshift cell models for IHP SG13G2, written by ixshift/views/verilog.py.
// Path delays (ns): typical Liberty, middle table point (input slew and load index 2).
`timescale 1ns/1ps

`celldefine
module ixs_lv_inv_1 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.09133, 0.08266);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lv_inv_2 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.08984, 0.08135);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lv_inv_4 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.08983, 0.08135);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lv_buf_1 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign X = A;
  specify
    (A => X) = (0.1153, 0.1171);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lv_buf_2 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign X = A;
  specify
    (A => X) = (0.1295, 0.1355);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lv_buf_4 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign X = A;
  specify
    (A => X) = (0.1268, 0.1322);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lv_tiehi (HI
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output HI;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module ixs_lv_tielo (LO
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output LO;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign LO = 1'b0;
endmodule
`endcelldefine

`celldefine
module ixs_lv_tap (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module ixs_lv_fill_1 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module ixs_lv_fill_2 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module ixs_lv_fill_4 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module ixs_lv_fill_8 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module ixs_lv_decap_4 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module ixs_lv_decap_8 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module ixs_lv_dff_1 (D, CLK, Q
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input D;
  input CLK;
  output Q;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  reg Q_r;
  always @(posedge CLK) Q_r <= D;
  assign Q = Q_r;
  specify
    (posedge CLK => (Q +: D)) = (0.2797, 0.2495);
`ifndef __ICARUS__
    $setup(D, posedge CLK, 0.05625);
    $hold(posedge CLK, D, 0.09375);
`endif
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_hv_inv_1 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.2916, 0.03299);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_hv_inv_2 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.2811, 0.0303);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_hv_inv_4 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.2817, 0.03047);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_hv_buf_1 (A, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign X = A;
  specify
    (A => X) = (0.2647, 0.2865);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_hv_buf_2 (A, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign X = A;
  specify
    (A => X) = (0.283, 0.3595);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_hv_buf_4 (A, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign X = A;
  specify
    (A => X) = (0.2793, 0.3466);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_hv_tiehi (HI
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  output HI;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module ixs_hv_tielo (LO
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  output LO;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign LO = 1'b0;
endmodule
`endcelldefine

`celldefine
module ixs_hv_tap (
`ifdef USE_POWER_PINS
  VDD, VDDH, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module ixs_hv_fill_1 (
`ifdef USE_POWER_PINS
  VDD, VDDH, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module ixs_hv_fill_2 (
`ifdef USE_POWER_PINS
  VDD, VDDH, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module ixs_hv_fill_4 (
`ifdef USE_POWER_PINS
  VDD, VDDH, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module ixs_hv_fill_8 (
`ifdef USE_POWER_PINS
  VDD, VDDH, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module ixs_hv_decap_4 (
`ifdef USE_POWER_PINS
  VDD, VDDH, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module ixs_hv_decap_8 (
`ifdef USE_POWER_PINS
  VDD, VDDH, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
endmodule
`endcelldefine

`celldefine
module ixs_hv_dff_1 (D, CLK, Q
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input D;
  input CLK;
  output Q;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  reg Q_r;
  always @(posedge CLK) Q_r <= D;
  assign Q = Q_r;
  specify
    (posedge CLK => (Q +: D)) = (0.8646, 0.6377);
`ifndef __ICARUS__
    $setup(D, posedge CLK, 0.3125);
    $hold(posedge CLK, D, 0.1562);
`endif
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_iso0_1 (A, SLEEP, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input A;
  input SLEEP;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign X = A & ~SLEEP;
  specify
    (A => X) = (0.2889, 0.2886);
    (SLEEP => X) = (0.5428, 0.3383);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_iso0_2 (A, SLEEP, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input A;
  input SLEEP;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign X = A & ~SLEEP;
  specify
    (A => X) = (0.2759, 0.2786);
    (SLEEP => X) = (0.6373, 0.3668);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_iso0_4 (A, SLEEP, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input A;
  input SLEEP;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign X = A & ~SLEEP;
  specify
    (A => X) = (0.3159, 0.3576);
    (SLEEP => X) = (0.6812, 0.4433);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_iso1_1 (A, SLEEP, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input A;
  input SLEEP;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign X = A | SLEEP;
  specify
    (A => X) = (0.27, 0.4276);
    (SLEEP => X) = (0.2734, 0.4283);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_iso1_2 (A, SLEEP, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input A;
  input SLEEP;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign X = A | SLEEP;
  specify
    (A => X) = (0.2555, 0.4067);
    (SLEEP => X) = (0.2594, 0.4142);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_iso1_4 (A, SLEEP, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input A;
  input SLEEP;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign X = A | SLEEP;
  specify
    (A => X) = (0.2857, 0.5411);
    (SLEEP => X) = (0.2892, 0.5501);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lsup_1 (A, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign X = A;
  specify
    (A => X) = (0.3083, 0.259);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lsup_2 (A, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign X = A;
  specify
    (A => X) = (0.2977, 0.2571);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lsup_4 (A, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS
`endif
);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
`endif
  assign X = A;
  specify
    (A => X) = (0.3098, 0.2741);
  endspecify
endmodule
`endcelldefine
