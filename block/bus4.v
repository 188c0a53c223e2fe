// =============================================================================
// block/bus4.v    4-bit tri-state bus with keepers and readout
// =============================================================================

// Drivers 2 and 3 invert, so their data ports carry the complement. The
// keepers are sg13g2_sighold until nq_keep_1 exists. Two enables on at once
// make two drivers fight and are outside the block's use.

module bus4 (d0, d1, d2_n, d3_n, en, sel, y);
  input  [3:0] d0;     // data of driver 0
  input  [3:0] d1;     // data of driver 1
  input  [3:0] d2_n;   // complement of the data of driver 2
  input  [3:0] d3_n;   // complement of the data of driver 3
  input  [3:0] en;     // one-hot enables, en[k] for driver k
  input  [1:0] sel;    // bus bit read out
  output       y;      // the bus bit that sel names

  // The bus bits are scalar nets: Icarus does not join an inout port, such as
  // the keeper's SH, to one bit of a vector, and the keeper then holds nothing.
  wire bus0, bus1, bus2, bus3;
  wire half0_n, half1_n;   // first readout level: ~bus0 or ~bus1, ~bus2 or ~bus3

  // driver 0
  nq_tbufq_2 drv0_0 (.Z(bus0), .A(d0[0]), .EN(en[0]));
  nq_tbufq_2 drv0_1 (.Z(bus1), .A(d0[1]), .EN(en[0]));
  nq_tbufq_2 drv0_2 (.Z(bus2), .A(d0[2]), .EN(en[0]));
  nq_tbufq_2 drv0_3 (.Z(bus3), .A(d0[3]), .EN(en[0]));

  // driver 1
  nq_tbufq_2 drv1_0 (.Z(bus0), .A(d1[0]), .EN(en[1]));
  nq_tbufq_2 drv1_1 (.Z(bus1), .A(d1[1]), .EN(en[1]));
  nq_tbufq_2 drv1_2 (.Z(bus2), .A(d1[2]), .EN(en[1]));
  nq_tbufq_2 drv1_3 (.Z(bus3), .A(d1[3]), .EN(en[1]));

  // driver 2
  nq_tinv_1 drv2_0 (.Z(bus0), .A(d2_n[0]), .EN(en[2]));
  nq_tinv_1 drv2_1 (.Z(bus1), .A(d2_n[1]), .EN(en[2]));
  nq_tinv_1 drv2_2 (.Z(bus2), .A(d2_n[2]), .EN(en[2]));
  nq_tinv_1 drv2_3 (.Z(bus3), .A(d2_n[3]), .EN(en[2]));

  // driver 3
  nq_tinv_1 drv3_0 (.Z(bus0), .A(d3_n[0]), .EN(en[3]));
  nq_tinv_1 drv3_1 (.Z(bus1), .A(d3_n[1]), .EN(en[3]));
  nq_tinv_1 drv3_2 (.Z(bus2), .A(d3_n[2]), .EN(en[3]));
  nq_tinv_1 drv3_3 (.Z(bus3), .A(d3_n[3]), .EN(en[3]));

  // keepers
  sg13g2_sighold keep_0 (.SH(bus0));
  sg13g2_sighold keep_1 (.SH(bus1));
  sg13g2_sighold keep_2 (.SH(bus2));
  sg13g2_sighold keep_3 (.SH(bus3));

  // readout: Y = ~(S ? A1 : A0) at each level
  nq_mux2i_1 read_0 (.Y(half0_n), .A0(bus0), .A1(bus1), .S(sel[0]));
  nq_mux2i_1 read_1 (.Y(half1_n), .A0(bus2), .A1(bus3), .S(sel[0]));
  nq_mux2i_1 read_2 (.Y(y), .A0(half0_n), .A1(half1_n), .S(sel[1]));
endmodule
