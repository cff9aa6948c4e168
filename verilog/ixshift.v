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
    (A => Y) = (0.1015, 0.09193);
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
    (A => Y) = (0.09999, 0.09057);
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
    (A => Y) = (0.09998, 0.09056);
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
    (A => X) = (0.1276, 0.1276);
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
    (A => X) = (0.1417, 0.1463);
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
    (A => X) = (0.1385, 0.1423);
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
    (posedge CLK => (Q +: D)) = (0.184, 0.2418);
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
    (A => Y) = (0.1434, 0.08064);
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
    (A => Y) = (0.1394, 0.0773);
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
    (A => Y) = (0.1397, 0.07758);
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
    (A => X) = (0.1662, 0.1998);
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
    (A => X) = (0.2001, 0.2409);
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
    (A => X) = (0.1946, 0.2347);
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
    (posedge CLK => (Q +: D)) = (0.2762, 0.3648);
`ifndef __ICARUS__
    $setup(D, posedge CLK, 0.2344);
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
    (A => X) = (0.205, 0.2012);
    (SLEEP => X) = (0.3147, 0.2415);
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
    (A => X) = (0.1982, 0.1957);
    (SLEEP => X) = (0.3645, 0.285);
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
    (A => X) = (0.2476, 0.2412);
    (SLEEP => X) = (0.411, 0.328);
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
    (A => X) = (0.1719, 0.2722);
    (SLEEP => X) = (0.189, 0.2714);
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
    (A => X) = (0.1631, 0.2597);
    (SLEEP => X) = (0.1823, 0.2634);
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
    (A => X) = (0.2018, 0.3334);
    (SLEEP => X) = (0.218, 0.3389);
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
    (A => X) = (0.5862, 0.6078);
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
    (A => X) = (0.5611, 0.6888);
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
    (A => X) = (0.5915, 0.5703);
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
    (A => X) = (0.2241, 0.2064);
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
    (A => X) = (0.2001, 0.1952);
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
    (A => X) = (0.213, 0.2136);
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
    (A => X) = (0.6672, 0.616);
    (SLEEP => X) = (0.2456, 0.1102);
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
    (A => X) = (0.6874, 0.7667);
    (SLEEP => X) = (0.308, 0.1802);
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
    (A => X) = (0.7302, 0.5887);
    (SLEEP => X) = (0.2564, 0.1338);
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
    (A => X) = (0.5864, 0.6082);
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
    (A => X) = (0.2244, 0.2066);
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
    (A => X) = (0.6673, 0.6165);
    (SLEEP => X) = (0.2456, 0.1102);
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
    (A => X) = (0.2051, 0.2013);
    (SLEEP => X) = (0.315, 0.2418);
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
    (A => X) = (0.1721, 0.2724);
    (SLEEP => X) = (0.1892, 0.2716);
  endspecify
endmodule
`endcelldefine
