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
    (A => Y) = (0.1075, 0.101);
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
    (A => Y) = (0.1085, 0.1021);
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
    (A => Y) = (0.1127, 0.1028);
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
    (A => X) = (0.1316, 0.1297);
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
    (A => X) = (0.1497, 0.1513);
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
    (A => X) = (0.1473, 0.1484);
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
    (posedge CLK => (Q +: D)) = (0.1977, 0.2623);
`ifndef __ICARUS__
    $setup(D, posedge CLK, 0.225);
    $hold(posedge CLK, D, 0.0375);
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
    (A => Y) = (0.1428, 0.08335);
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
    (A => Y) = (0.1415, 0.08244);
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
    (A => Y) = (0.1438, 0.08662);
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
    (A => X) = (0.1691, 0.1985);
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
    (A => X) = (0.2061, 0.244);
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
    (A => X) = (0.2003, 0.2401);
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
    (posedge CLK => (Q +: D)) = (0.2847, 0.3935);
`ifndef __ICARUS__
    $setup(D, posedge CLK, 0.3125);
    $hold(posedge CLK, D, 0);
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
    (A => X) = (0.2085, 0.2017);
    (SLEEP => X) = (0.3137, 0.2446);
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
    (A => X) = (0.2017, 0.1984);
    (SLEEP => X) = (0.3683, 0.292);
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
    (A => X) = (0.2559, 0.248);
    (SLEEP => X) = (0.4148, 0.3351);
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
    (A => X) = (0.1768, 0.2737);
    (SLEEP => X) = (0.1937, 0.2716);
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
    (A => X) = (0.1678, 0.263);
    (SLEEP => X) = (0.1877, 0.2655);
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
    (A => X) = (0.2097, 0.3404);
    (SLEEP => X) = (0.2271, 0.3439);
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
    (A => X) = (0.5931, 0.6145);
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
    (A => X) = (0.5682, 0.6952);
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
    (A => X) = (0.6057, 0.5819);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lsdn_1 (A, X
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
    (A => X) = (0.2288, 0.2068);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lsdn_2 (A, X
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
    (A => X) = (0.2041, 0.1973);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lsdn_4 (A, X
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
    (A => X) = (0.2185, 0.2195);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lseg_1 (A, SLEEP, X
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
    (A => X) = (0.6741, 0.6226);
    (SLEEP => X) = (0.2478, 0.1156);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lseg_2 (A, SLEEP, X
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
    (A => X) = (0.6945, 0.7729);
    (SLEEP => X) = (0.3142, 0.1942);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lseg_4 (A, SLEEP, X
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
    (A => X) = (0.7444, 0.6003);
    (SLEEP => X) = (0.264, 0.142);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lsup_1_gr (A, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS, SUB
`endif
);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
  inout SUB;
`endif
  assign X = A;
  specify
    (A => X) = (0.5934, 0.6149);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lsdn_1_gr (A, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS, SUB
`endif
);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
  inout SUB;
`endif
  assign X = A;
  specify
    (A => X) = (0.229, 0.2069);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_lseg_1_gr (A, SLEEP, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS, SUB
`endif
);
  input A;
  input SLEEP;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
  inout SUB;
`endif
  assign X = A & ~SLEEP;
  specify
    (A => X) = (0.6742, 0.6232);
    (SLEEP => X) = (0.2479, 0.1156);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_iso0_1_gr (A, SLEEP, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS, SUB
`endif
);
  input A;
  input SLEEP;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
  inout SUB;
`endif
  assign X = A & ~SLEEP;
  specify
    (A => X) = (0.2087, 0.2018);
    (SLEEP => X) = (0.314, 0.2448);
  endspecify
endmodule
`endcelldefine

`celldefine
module ixs_iso1_1_gr (A, SLEEP, X
`ifdef USE_POWER_PINS
  , VDD, VDDH, VSS, SUB
`endif
);
  input A;
  input SLEEP;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VDDH;
  inout VSS;
  inout SUB;
`endif
  assign X = A | SLEEP;
  specify
    (A => X) = (0.177, 0.2739);
    (SLEEP => X) = (0.1939, 0.2718);
  endspecify
endmodule
`endcelldefine
