// Mixed demonstration block (issue 10 item 4): kit sg13g2_stdcell logic (ixs_mixed_core, from
// RTL) at 1.2 V; its 8 outputs cross to 3.3 V through Ixshift up-shifters and both kinds of
// isolation clamp into Ixshift 3.3 V flip-flops.  SLEEP (active high) and CLK_HV are 3.3 V top
// pins; with SLEEP high the register loads 8'hF0 (bits 0-3 clamp to 0, bits 4-7 to 1).  Bit 2
// crosses through one enable-gated up-shifter (ixs_lseg_1: up-shifter and isolate-to-0 clamp in
// one cell); register bit 0 comes back to 1.2 V through a down-shifter (ixs_lsdn_1) as Y.
// One of each guard ring cell (ixs_*_gr: ls2, ls3, iso0, iso4, dn0); flow/ixshift.tcl ties their
// SUB to VSS.  The Ixshift cells are instantiated by name; the power intent is flow/mixed/mixed.upf.
module ixs_mixed (
  input        clk_lv,   // 1.2 V clock (CTS with kit buffers)
  input        rst_n,    // 1.2 V
  input        en,       // 1.2 V
  input        CLK_HV,   // 3.3 V register clock
  input        SLEEP,    // 3.3 V isolation enable, active high
  output [7:0] R,        // 3.3 V register outputs
  output       Y         // 1.2 V: R[0] through the down-shifter
);
  wire [7:0] q, s, c;
  wire       sleep_b;

  ixs_mixed_core core (.clk(clk_lv), .rst_n(rst_n), .en(en), .out(q));

  // 1.2 V -> 3.3 V (double height, placed by flow/ixshift.tcl across the boundary)
  ixs_lsup_4 ls0 (.A(q[0]), .X(s[0]));
  ixs_lsup_2 ls1 (.A(q[1]), .X(s[1]));
  ixs_lseg_1_gr ls2 (.A(q[2]), .SLEEP(sleep_b), .X(c[2]));   // enable-gated: c[2] = q[2] & !SLEEP
  ixs_lsup_1_gr ls3 (.A(q[3]), .X(s[3]));
  ixs_lsup_1 ls4 (.A(q[4]), .X(s[4]));
  ixs_lsup_1 ls5 (.A(q[5]), .X(s[5]));
  ixs_lsup_2 ls6 (.A(q[6]), .X(s[6]));
  ixs_lsup_1 ls7 (.A(q[7]), .X(s[7]));

  // 3.3 V domain
  ixs_hv_buf_4 hv_slbuf (.A(SLEEP), .X(sleep_b));
  ixs_iso0_1_gr iso0 (.A(s[0]), .SLEEP(sleep_b), .X(c[0]));
  ixs_iso0_2 iso1 (.A(s[1]), .SLEEP(sleep_b), .X(c[1]));
  ixs_iso0_4 iso3 (.A(s[3]), .SLEEP(sleep_b), .X(c[3]));
  ixs_iso1_1_gr iso4 (.A(s[4]), .SLEEP(sleep_b), .X(c[4]));
  ixs_iso1_2 iso5 (.A(s[5]), .SLEEP(sleep_b), .X(c[5]));
  ixs_iso1_1 iso6 (.A(s[6]), .SLEEP(sleep_b), .X(c[6]));
  ixs_iso1_4 iso7 (.A(s[7]), .SLEEP(sleep_b), .X(c[7]));
  // 3.3 V -> 1.2 V (single height, in the Ixshift 3.3 V rows)
  ixs_lsdn_1_gr dn0 (.A(R[0]), .X(Y));
  genvar i;
  generate for (i = 0; i < 8; i = i + 1) begin : reg_hv
    ixs_hv_dff_1 r (.D(c[i]), .CLK(CLK_HV), .Q(R[i]));
  end endgenerate
endmodule
