// clksel_bank: a bank of eight clock selects, the routed block of the abtgate specification, section 8.1.
// Gate-level netlist written as source (no synthesis). It instantiates every row cell of the release
// (section 8.1): bits 0-3 are inverting selects, abtgate__mux2i_1 (Y = !(S ? I1 : I0)), so
// y<i> = !(s0 ? b<i> : a<i>); bits 4-7 are non-inverting selects, abtgate__mux2_1 (X = S ? I1 : I0), so
// y<i> = s1 ? b<i> : a<i>. Two abtgate__buf_1 buffer the selects (s0 drives bits 0-3, s1 bits 4-7) and
// eight abtgate__buf_1 buffer the outputs, so every port is driven by the same cell. Tap and fill cells
// (abtgate__tapvpwrvgnd_1, abtgate__fill_1) are inserted by the flow. Supplies are connected by
// block/pre_floorplan.tcl.
module clksel_bank (a0, a1, a2, a3, a4, a5, a6, a7, b0, b1, b2, b3, b4, b5, b6, b7, s0, s1, y0, y1, y2, y3, y4, y5, y6, y7);
  input a0, a1, a2, a3, a4, a5, a6, a7;
  input b0, b1, b2, b3, b4, b5, b6, b7;
  input s0, s1;
  output y0, y1, y2, y3, y4, y5, y6, y7;
  wire sb0, sb1;
  wire m0, m1, m2, m3, m4, m5, m6, m7;

  abtgate__buf_1 sbuf0 (.A(s0), .X(sb0));
  abtgate__buf_1 sbuf1 (.A(s1), .X(sb1));
  abtgate__mux2i_1 mux0 (.I0(a0), .I1(b0), .S(sb0), .Y(m0));
  abtgate__mux2i_1 mux1 (.I0(a1), .I1(b1), .S(sb0), .Y(m1));
  abtgate__mux2i_1 mux2 (.I0(a2), .I1(b2), .S(sb0), .Y(m2));
  abtgate__mux2i_1 mux3 (.I0(a3), .I1(b3), .S(sb0), .Y(m3));
  abtgate__mux2_1 mux4 (.I0(a4), .I1(b4), .S(sb1), .X(m4));
  abtgate__mux2_1 mux5 (.I0(a5), .I1(b5), .S(sb1), .X(m5));
  abtgate__mux2_1 mux6 (.I0(a6), .I1(b6), .S(sb1), .X(m6));
  abtgate__mux2_1 mux7 (.I0(a7), .I1(b7), .S(sb1), .X(m7));
  abtgate__buf_1 obuf0 (.A(m0), .X(y0));
  abtgate__buf_1 obuf1 (.A(m1), .X(y1));
  abtgate__buf_1 obuf2 (.A(m2), .X(y2));
  abtgate__buf_1 obuf3 (.A(m3), .X(y3));
  abtgate__buf_1 obuf4 (.A(m4), .X(y4));
  abtgate__buf_1 obuf5 (.A(m5), .X(y5));
  abtgate__buf_1 obuf6 (.A(m6), .X(y6));
  abtgate__buf_1 obuf7 (.A(m7), .X(y7));
endmodule
