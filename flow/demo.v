// Ixshift demonstration block (issue 5), written by hand from library cells only.
// 1.2 V domain: 8-bit ripple counter (ixs_lv_dff_1 with D = !Q, bit i clocked by !Q of bit i-1).
// Crossing: every count bit -> up-shifter ixs_lsup_* -> isolation clamp (bits 0-3 ixs_iso0_*,
// bits 4-7 ixs_iso1_*) -> 8-bit register of ixs_hv_dff_1 in the 3.3 V domain.
// SLEEP (active high) and CLK_HV are 3.3 V inputs; with SLEEP high the register loads 8'hF0.
// Count bits 5-7 also cross through the enable-gated up-shifters ixs_lseg_* straight to the 3.3 V
// outputs Z = q[7:5] & !SLEEP (one cell for an up-shifter plus an isolate-to-0 clamp), and the
// down-shifters ixs_lsdn_* bring register bits 3-5 back as the 1.2 V outputs Y = R[5:3].
// ls3, iso3, iso7 and the spares spare_eg, spare_dn are the guard ring variants (ixs_*_gr); their
// SUB is tied to VSS by the flow.  Power pins are connected by the flow (global connections), not in this netlist.
module ixs_demo (CLK_LV, CLK_HV, SLEEP, R, Z, Y);
  input CLK_LV;   // 1.2 V counter clock
  input CLK_HV;   // 3.3 V register clock
  input SLEEP;    // 3.3 V isolation enable, active high
  output [7:0] R; // 3.3 V register outputs
  output [2:0] Z; // 3.3 V: count bits 7:5 gated by SLEEP (ixs_lseg_*)
  output [2:0] Y; // 1.2 V: R[5:3] shifted down (ixs_lsdn_*)
  wire ck0, sleep_b, hck;
  wire [7:0] q, qn, s, c;
  wire [7:5] qs;

  // ---- 1.2 V domain
  ixs_lv_buf_2 lv_ckbuf (.A(CLK_LV), .X(ck0));
  ixs_lv_dff_1 cnt0 (.D(qn[0]), .CLK(ck0), .Q(q[0]));
  ixs_lv_inv_4 cnt0_inv (.A(q[0]), .Y(qn[0]));
  ixs_lv_dff_1 cnt1 (.D(qn[1]), .CLK(qn[0]), .Q(q[1]));
  ixs_lv_inv_2 cnt1_inv (.A(q[1]), .Y(qn[1]));
  ixs_lv_dff_1 cnt2 (.D(qn[2]), .CLK(qn[1]), .Q(q[2]));
  ixs_lv_inv_1 cnt2_inv (.A(q[2]), .Y(qn[2]));
  ixs_lv_dff_1 cnt3 (.D(qn[3]), .CLK(qn[2]), .Q(q[3]));
  ixs_lv_inv_1 cnt3_inv (.A(q[3]), .Y(qn[3]));
  ixs_lv_dff_1 cnt4 (.D(qn[4]), .CLK(qn[3]), .Q(q[4]));
  ixs_lv_inv_1 cnt4_inv (.A(q[4]), .Y(qn[4]));
  ixs_lv_dff_1 cnt5 (.D(qn[5]), .CLK(qn[4]), .Q(q[5]));
  ixs_lv_inv_1 cnt5_inv (.A(q[5]), .Y(qn[5]));
  ixs_lv_dff_1 cnt6 (.D(qn[6]), .CLK(qn[5]), .Q(q[6]));
  ixs_lv_inv_1 cnt6_inv (.A(q[6]), .Y(qn[6]));
  ixs_lv_dff_1 cnt7 (.D(qn[7]), .CLK(qn[6]), .Q(q[7]));
  ixs_lv_inv_1 cnt7_inv (.A(q[7]), .Y(qn[7]));
  ixs_lv_buf_2 obuf5 (.A(q[5]), .X(qs[5]));
  ixs_lv_buf_1 obuf6 (.A(q[6]), .X(qs[6]));
  ixs_lv_buf_4 obuf7 (.A(q[7]), .X(qs[7]));

  // ---- shifters (double height, placed by the flow across the 1.2 V / 3.3 V boundary)
  ixs_lsup_4 ls0 (.A(q[0]), .X(s[0]));
  ixs_lsup_2 ls1 (.A(q[1]), .X(s[1]));
  ixs_lsup_1 ls2 (.A(q[2]), .X(s[2]));
  ixs_lsup_1_gr ls3 (.A(q[3]), .X(s[3]));
  ixs_lsup_1 ls4 (.A(q[4]), .X(s[4]));
  ixs_lsup_1 ls5 (.A(q[5]), .X(s[5]));
  ixs_lsup_1 ls6 (.A(qs[6]), .X(s[6]));
  ixs_lsup_1 ls7 (.A(qs[7]), .X(s[7]));
  // enable-gated up-shifters (double height, same placement): Z = qs & !SLEEP
  ixs_lseg_1 eg5 (.A(qs[5]), .SLEEP(sleep_b), .X(Z[0]));
  ixs_lseg_2 eg6 (.A(qs[6]), .SLEEP(sleep_b), .X(Z[1]));
  ixs_lseg_4 eg7 (.A(qs[7]), .SLEEP(sleep_b), .X(Z[2]));

  // ---- 3.3 V domain
  ixs_hv_buf_4 hv_slbuf (.A(SLEEP), .X(sleep_b));
  ixs_hv_buf_2 hv_ckbuf (.A(CLK_HV), .X(hck));
  ixs_iso0_1 iso0 (.A(s[0]), .SLEEP(sleep_b), .X(c[0]));
  ixs_iso0_2 iso1 (.A(s[1]), .SLEEP(sleep_b), .X(c[1]));
  ixs_iso0_4 iso2 (.A(s[2]), .SLEEP(sleep_b), .X(c[2]));
  ixs_iso0_1_gr iso3 (.A(s[3]), .SLEEP(sleep_b), .X(c[3]));
  ixs_iso1_1 iso4 (.A(s[4]), .SLEEP(sleep_b), .X(c[4]));
  ixs_iso1_2 iso5 (.A(s[5]), .SLEEP(sleep_b), .X(c[5]));
  ixs_iso1_4 iso6 (.A(s[6]), .SLEEP(sleep_b), .X(c[6]));
  ixs_iso1_1_gr iso7 (.A(s[7]), .SLEEP(sleep_b), .X(c[7]));
  ixs_hv_dff_1 reg0 (.D(c[0]), .CLK(hck), .Q(R[0]));
  ixs_hv_dff_1 reg1 (.D(c[1]), .CLK(hck), .Q(R[1]));
  ixs_hv_dff_1 reg2 (.D(c[2]), .CLK(hck), .Q(R[2]));
  ixs_hv_dff_1 reg3 (.D(c[3]), .CLK(hck), .Q(R[3]));
  ixs_hv_dff_1 reg4 (.D(c[4]), .CLK(hck), .Q(R[4]));
  ixs_hv_dff_1 reg5 (.D(c[5]), .CLK(hck), .Q(R[5]));
  ixs_hv_dff_1 reg6 (.D(c[6]), .CLK(hck), .Q(R[6]));
  ixs_hv_dff_1 reg7 (.D(c[7]), .CLK(hck), .Q(R[7]));

  // down-shifters (single height, in the 3.3 V rows): Y = R[5:3] at 1.2 V
  ixs_lsdn_1 dn0 (.A(R[3]), .X(Y[0]));
  ixs_lsdn_2 dn1 (.A(R[4]), .X(Y[1]));
  ixs_lsdn_4 dn2 (.A(R[5]), .X(Y[2]));

  // ---- spare-cell groups (inputs tied, outputs open) and physical cells the placer spreads;
  // they make every row cell of the library appear in the block at least once.
  wire lv_lo, lv_hi, hv_lo, hv_hi;
  ixs_lv_tielo spare_lv_lo (.LO(lv_lo));
  ixs_lv_tiehi spare_lv_hi (.HI(lv_hi));
  ixs_lv_inv_1 spare_lv_inv (.A(lv_lo), .Y());
  ixs_lv_buf_1 spare_lv_buf (.A(lv_hi), .X());
  ixs_hv_tielo spare_hv_lo (.LO(hv_lo));
  ixs_hv_tiehi spare_hv_hi (.HI(hv_hi));
  ixs_hv_inv_1 spare_hv_inv1 (.A(hv_lo), .Y());
  ixs_hv_inv_2 spare_hv_inv2 (.A(hv_hi), .Y());
  ixs_hv_inv_4 spare_hv_inv4 (.A(hv_lo), .Y());
  ixs_hv_buf_1 spare_hv_buf (.A(hv_hi), .X());
  ixs_lseg_1_gr spare_eg (.A(lv_lo), .SLEEP(hv_hi), .X());
  ixs_lsdn_1_gr spare_dn (.A(hv_lo), .X());
  ixs_lv_decap_4 phys_lv_decap_4 ();
  ixs_lv_decap_8 phys_lv_decap_8 ();
  ixs_lv_fill_1 phys_lv_fill_1 ();
  ixs_lv_fill_2 phys_lv_fill_2 ();
  ixs_lv_fill_4 phys_lv_fill_4 ();
  ixs_lv_fill_8 phys_lv_fill_8 ();
  ixs_hv_decap_4 phys_hv_decap_4 ();
  ixs_hv_decap_8 phys_hv_decap_8 ();
  ixs_hv_fill_1 phys_hv_fill_1 ();
  ixs_hv_fill_2 phys_hv_fill_2 ();
  ixs_hv_fill_4 phys_hv_fill_4 ();
  ixs_hv_fill_8 phys_hv_fill_8 ();
endmodule
