// clksel_bank: a bank of ten clock selects, the routed block of the abtgate specification, section 8.1.
// Gate-level netlist written as source (no synthesis). It instantiates every row cell of release 0.1 with
// logic (section 4): abtgate__mux2i_1, abtgate__mux2_1, abtgate__buf_1, abtgate__inv_1, abtgate__einvp_1
// and the tie cell abtgate__conb_1; the tap and fill cells (abtgate__tapvpwrvgnd_1, abtgate__fill_8,
// _4, _2, _1) are inserted by the flow. Supplies are connected by block/pre_floorplan.tcl.
//
// Bits 0-3 are inverting selects, abtgate__mux2i_1 (Y = !(S ? I1 : I0)), so y<i> = !(s0 ? b<i> : a<i>).
// Bits 4-7 are non-inverting selects, abtgate__mux2_1 (X = S ? I1 : I0), so y<i> = s1 ? b<i> : a<i>.
// Bit 8 is a select built as a tri-state bus: two abtgate__einvp_1 (Z = TE ? !A : high-Z) drive the one
//   net z8. tri1 is enabled by sb2 (s2 buffered); tri0 by sn2, the inverse of sb2 made by the
//   abtgate__inv_1 sinv2. The two enables are complementary, so the two drivers are never both enabled in
//   a settled state: z8 = s2 ? !b8 : !a8. They overlap only transiently, for sinv2's delay after an edge
//   of sb2. The bus is read by the buffer obuf8: y8 = !(s2 ? b8 : a8).
// Bit 9 is a select fixed by the tie cell abtgate__conb_1 tie0: the select S of the abtgate__mux2i_1 mux9
//   is tied high through HI, its data input I0 low through LO, so y9 = !a9.
// Buffers (abtgate__buf_1): sbuf0, sbuf1, sbuf2 buffer the selects s0 (bits 0-3), s1 (bits 4-7) and
//   s2 (bit 8); obuf0-obuf9 buffer the outputs, so every output port is driven by the same cell.
module clksel_bank (a0, a1, a2, a3, a4, a5, a6, a7, a8, a9, b0, b1, b2, b3, b4, b5, b6, b7, b8, s0, s1, s2, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9);
  input a0, a1, a2, a3, a4, a5, a6, a7, a8, a9;
  input b0, b1, b2, b3, b4, b5, b6, b7, b8;
  input s0, s1, s2;
  output y0, y1, y2, y3, y4, y5, y6, y7, y8, y9;
  wire sb0, sb1, sb2, sn2;
  wire m0, m1, m2, m3, m4, m5, m6, m7, m9;
  wire z8;
  wire hi, lo;

  abtgate__buf_1 sbuf0 (.A(s0), .X(sb0));
  abtgate__buf_1 sbuf1 (.A(s1), .X(sb1));
  abtgate__buf_1 sbuf2 (.A(s2), .X(sb2));
  abtgate__mux2i_1 mux0 (.I0(a0), .I1(b0), .S(sb0), .Y(m0));
  abtgate__mux2i_1 mux1 (.I0(a1), .I1(b1), .S(sb0), .Y(m1));
  abtgate__mux2i_1 mux2 (.I0(a2), .I1(b2), .S(sb0), .Y(m2));
  abtgate__mux2i_1 mux3 (.I0(a3), .I1(b3), .S(sb0), .Y(m3));
  abtgate__mux2_1 mux4 (.I0(a4), .I1(b4), .S(sb1), .X(m4));
  abtgate__mux2_1 mux5 (.I0(a5), .I1(b5), .S(sb1), .X(m5));
  abtgate__mux2_1 mux6 (.I0(a6), .I1(b6), .S(sb1), .X(m6));
  abtgate__mux2_1 mux7 (.I0(a7), .I1(b7), .S(sb1), .X(m7));
  // bit 8: tri-state bus z8, enables sn2 = !sb2 (tri0) and sb2 (tri1), never both on when settled
  abtgate__inv_1 sinv2 (.A(sb2), .Y(sn2));
  abtgate__einvp_1 tri0 (.A(a8), .TE(sn2), .Z(z8));
  abtgate__einvp_1 tri1 (.A(b8), .TE(sb2), .Z(z8));
  // bit 9: select tied high (HI), unselected data input tied low (LO)
  abtgate__conb_1 tie0 (.HI(hi), .LO(lo));
  abtgate__mux2i_1 mux9 (.I0(lo), .I1(a9), .S(hi), .Y(m9));
  abtgate__buf_1 obuf0 (.A(m0), .X(y0));
  abtgate__buf_1 obuf1 (.A(m1), .X(y1));
  abtgate__buf_1 obuf2 (.A(m2), .X(y2));
  abtgate__buf_1 obuf3 (.A(m3), .X(y3));
  abtgate__buf_1 obuf4 (.A(m4), .X(y4));
  abtgate__buf_1 obuf5 (.A(m5), .X(y5));
  abtgate__buf_1 obuf6 (.A(m6), .X(y6));
  abtgate__buf_1 obuf7 (.A(m7), .X(y7));
  abtgate__buf_1 obuf8 (.A(z8), .X(y8));
  abtgate__buf_1 obuf9 (.A(m9), .X(y9));
endmodule
