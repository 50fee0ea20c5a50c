// two-bit sequencer in kit cells for the tests of make check-states: idle 00, a start goes 00 -> 01 -> 10 -> 00,
// and the illegal code 11 returns to 00
module toy (clk, start, pd, comp_en, eoc);
  input clk, start, pd;
  output comp_en, eoc;
  wire s0, s1, s0n, s1n, pdn, gclk, gate, d0, d1, enter;

  sg13g2_inv_1 reset_inv (.Y(pdn), .A(pd));
  sg13g2_inv_1 s0_inv (.Y(s0n), .A(s0));
  sg13g2_inv_1 s1_inv (.Y(s1n), .A(s1));
  sg13g2_and3_1 enter_and (.X(enter), .A(s1n), .B(s0n), .C(start));
  sg13g2_buf_1 d0_buf (.X(d0), .A(enter));
  sg13g2_and2_1 d1_and (.X(d1), .A(s0), .B(s1n));
  sg13g2_or2_1 busy_or (.X(comp_en), .A(s0), .B(s1));
  sg13g2_or2_1 gate_or (.X(gate), .A(comp_en), .B(start));
  sg13g2_buf_1 eoc_buf (.X(eoc), .A(s1));
  sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk), .GATE(gate));
  sg13g2_dfrbp_1 \state_reg[0] (.Q(s0), .Q_N(), .CLK(gclk), .D(d0), .RESET_B(pdn));
  sg13g2_dfrbp_1 \state_reg[1] (.Q(s1), .Q_N(), .CLK(gclk), .D(d1), .RESET_B(pdn));
endmodule
