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
    (A => Y) = (0.1058, 0.09871);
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
    (A => Y) = (0.104, 0.09702);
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
    (A => Y) = (0.104, 0.09701);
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
    (A => X) = (0.1308, 0.1292);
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
    (A => X) = (0.1483, 0.1506);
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
    (A => X) = (0.1444, 0.146);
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
    (posedge CLK => (Q +: D)) = (0.1927, 0.2547);
`ifndef __ICARUS__
    $setup(D, posedge CLK, 0.1875);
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
    (A => Y) = (0.1421, 0.08205);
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
    (A => Y) = (0.1379, 0.0786);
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
    (A => Y) = (0.1382, 0.07887);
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
    (A => X) = (0.1677, 0.1988);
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
    (A => X) = (0.204, 0.2439);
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
    (A => X) = (0.1982, 0.2373);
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
    (posedge CLK => (Q +: D)) = (0.2811, 0.3859);
`ifndef __ICARUS__
    $setup(D, posedge CLK, 0.2344);
    $hold(posedge CLK, D, 0.07812);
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
    (A => X) = (0.2069, 0.2005);
    (SLEEP => X) = (0.3134, 0.2428);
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
    (A => X) = (0.1999, 0.1948);
    (SLEEP => X) = (0.3685, 0.2899);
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
    (A => X) = (0.2542, 0.2445);
    (SLEEP => X) = (0.4151, 0.3331);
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
    (A => X) = (0.1741, 0.2749);
    (SLEEP => X) = (0.192, 0.2709);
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
    (A => X) = (0.1652, 0.2618);
    (SLEEP => X) = (0.1852, 0.2631);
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
    (A => X) = (0.2064, 0.34);
    (SLEEP => X) = (0.2245, 0.3408);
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
    (A => X) = (0.592, 0.613);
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
    (A => X) = (0.567, 0.6938);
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
    (A => X) = (0.6042, 0.5795);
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
    (A => X) = (0.2268, 0.2066);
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
    (A => X) = (0.2022, 0.1945);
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
    (A => X) = (0.2168, 0.2148);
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
    (A => X) = (0.673, 0.6211);
    (SLEEP => X) = (0.247, 0.1135);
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
    (A => X) = (0.6933, 0.7715);
    (SLEEP => X) = (0.3141, 0.1935);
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
    (A => X) = (0.7429, 0.5979);
    (SLEEP => X) = (0.2595, 0.1394);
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
    (A => X) = (0.5922, 0.6134);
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
    (A => X) = (0.227, 0.2067);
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
    (A => X) = (0.6731, 0.6217);
    (SLEEP => X) = (0.247, 0.1135);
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
    (A => X) = (0.2071, 0.2006);
    (SLEEP => X) = (0.3137, 0.2431);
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
    (A => X) = (0.1743, 0.2751);
    (SLEEP => X) = (0.1922, 0.2711);
  endspecify
endmodule
`endcelldefine
