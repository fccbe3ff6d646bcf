// ks4: a 4-bit dual-rail Kogge-Stone adder slice with completion detection, hand-written in the
// Galder cells. A rail pair (t, f) is 1 at (1, 0), 0 at (0, 1) and NULL at (0, 0).
//
// Four-phase order: req rises, then the operands rise to DATA; done rises when every output pair
// holds DATA. req falls, then the operands fall to NULL; done falls when every output pair and
// every domino data input (every operand rail) is NULL. req rises again only after done has fallen.
//
// Stages, each an OR of exclusive terms drawn as INCL1W11OF2X2 and an inverter:
//   1. domino minterms of each bit, clocked by req: g = a.b, k = !a.!b, and a.!b, !a.b;
//      the half sum h = a ^ b is the pair (p, e) = (a.!b + !a.b, g + k)
//   2. carry out of bit 0, c0 = maj(a0, b0, ci), in NCL2W111OF3X1 on each rail
//   3. prefix level 1 (span 2): c1 = (g1, k1) + p1.c0, (G21, K21, P21), (G32, K32, P32)
//   4. prefix level 2 (span 4): c2 = (G21, K21) + P21.c0, co = c3 = (G32, K32) + P32.c1
//   5. sums s[i] = h[i] ^ c[i-1] with c[-1] = ci
//   6. completion: the valid signal (t | f) of every output pair and every operand pair, joined
//      by a tree of C-elements
module ks4 (a_t, a_f, b_t, b_f, ci_t, ci_f, req, reset_b, s_t, s_f, co_t, co_f, done);
  input [3:0] a_t, a_f, b_t, b_f;
  input ci_t, ci_f, req, reset_b;
  output [3:0] s_t, s_f;
  output co_t, co_f, done;

  wire [3:0] g, k, ptf, pft, p_n, p, e_n, e;
  wire c0_t, c0_f;
  wire c1_t, c1_f, c1t_n, c1f_n, pc1_t, pc1_f;
  wire g21, k21, p21, g21_n, k21_n, pg21, pk21;
  wire g32, k32, p32, g32_n, k32_n, pg32, pk32;
  wire c2_t, c2_f, c2t_n, c2f_n, pc2_t, pc2_f;
  wire co_tn, co_fn, pc3_t, pc3_f;
  wire [3:0] st_pc, st_ec, sf_pc, sf_ec, st_n, sf_n;
  wire [3:0] vs_n, vs, va_n, va, vb_n, vb;
  wire vco_n, vco;
  wire d_ab0, d_ab1, d_ab2, d_ab3, d_ab01, d_ab23, d_in;
  wire d_s01, d_s23, d_s, d_out, d_root, tie_hi, tie_lo;

  // 1. domino minterms; g and k of bits 1 to 3 feed three loads each and take the X2 drive
  DAND2X1 u_g0 (.CLK(req), .A(a_t[0]), .B(b_t[0]), .X(g[0]));
  DAND2X1 u_k0 (.CLK(req), .A(a_f[0]), .B(b_f[0]), .X(k[0]));
  DAND2X1 u_ptf0 (.CLK(req), .A(a_t[0]), .B(b_f[0]), .X(ptf[0]));
  DAND2X1 u_pft0 (.CLK(req), .A(a_f[0]), .B(b_t[0]), .X(pft[0]));
  DAND2X2 u_g1 (.CLK(req), .A(a_t[1]), .B(b_t[1]), .X(g[1]));
  DAND2X2 u_k1 (.CLK(req), .A(a_f[1]), .B(b_f[1]), .X(k[1]));
  DAND2X1 u_ptf1 (.CLK(req), .A(a_t[1]), .B(b_f[1]), .X(ptf[1]));
  DAND2X1 u_pft1 (.CLK(req), .A(a_f[1]), .B(b_t[1]), .X(pft[1]));
  DAND2X2 u_g2 (.CLK(req), .A(a_t[2]), .B(b_t[2]), .X(g[2]));
  DAND2X2 u_k2 (.CLK(req), .A(a_f[2]), .B(b_f[2]), .X(k[2]));
  DAND2X1 u_ptf2 (.CLK(req), .A(a_t[2]), .B(b_f[2]), .X(ptf[2]));
  DAND2X1 u_pft2 (.CLK(req), .A(a_f[2]), .B(b_t[2]), .X(pft[2]));
  DAND2X2 u_g3 (.CLK(req), .A(a_t[3]), .B(b_t[3]), .X(g[3]));
  DAND2X2 u_k3 (.CLK(req), .A(a_f[3]), .B(b_f[3]), .X(k[3]));
  DAND2X1 u_ptf3 (.CLK(req), .A(a_t[3]), .B(b_f[3]), .X(ptf[3]));
  DAND2X1 u_pft3 (.CLK(req), .A(a_f[3]), .B(b_t[3]), .X(pft[3]));

  // half sums: p = ptf + pft (propagate), e = g + k
  INCL1W11OF2X2 u_p0n (.A(ptf[0]), .B(pft[0]), .Q(p_n[0]));
  INVX1 u_p0 (.A(p_n[0]), .Y(p[0]));
  INCL1W11OF2X2 u_e0n (.A(g[0]), .B(k[0]), .Q(e_n[0]));
  INVX1 u_e0 (.A(e_n[0]), .Y(e[0]));
  INCL1W11OF2X2 u_p1n (.A(ptf[1]), .B(pft[1]), .Q(p_n[1]));
  INVX1 u_p1 (.A(p_n[1]), .Y(p[1]));
  INCL1W11OF2X2 u_e1n (.A(g[1]), .B(k[1]), .Q(e_n[1]));
  INVX1 u_e1 (.A(e_n[1]), .Y(e[1]));
  INCL1W11OF2X2 u_p2n (.A(ptf[2]), .B(pft[2]), .Q(p_n[2]));
  INVX1 u_p2 (.A(p_n[2]), .Y(p[2]));
  INCL1W11OF2X2 u_e2n (.A(g[2]), .B(k[2]), .Q(e_n[2]));
  INVX1 u_e2 (.A(e_n[2]), .Y(e[2]));
  INCL1W11OF2X2 u_p3n (.A(ptf[3]), .B(pft[3]), .Q(p_n[3]));
  INVX1 u_p3 (.A(p_n[3]), .Y(p[3]));
  INCL1W11OF2X2 u_e3n (.A(g[3]), .B(k[3]), .Q(e_n[3]));
  INVX1 u_e3 (.A(e_n[3]), .Y(e[3]));

  // 2. carry out of bit 0
  NCL2W111OF3X1 u_c0t (.A(a_t[0]), .B(b_t[0]), .C(ci_t), .Q(c0_t));
  NCL2W111OF3X1 u_c0f (.A(a_f[0]), .B(b_f[0]), .C(ci_f), .Q(c0_f));

  // 3. prefix level 1: c1 = [1:0]
  RNCL2W11OF2X1 u_pc1t (.A(p[1]), .B(c0_t), .RESET_B(reset_b), .Q(pc1_t));
  RNCL2W11OF2X1 u_pc1f (.A(p[1]), .B(c0_f), .RESET_B(reset_b), .Q(pc1_f));
  INCL1W11OF2X2 u_c1tn (.A(g[1]), .B(pc1_t), .Q(c1t_n));
  INVX1 u_c1t (.A(c1t_n), .Y(c1_t));
  INCL1W11OF2X2 u_c1fn (.A(k[1]), .B(pc1_f), .Q(c1f_n));
  INVX1 u_c1f (.A(c1f_n), .Y(c1_f));

  // [2:1]
  RNCL2W11OF2X1 u_pg21 (.A(p[2]), .B(g[1]), .RESET_B(reset_b), .Q(pg21));
  RNCL2W11OF2X1 u_pk21 (.A(p[2]), .B(k[1]), .RESET_B(reset_b), .Q(pk21));
  RNCL2W11OF2X1 u_p21 (.A(p[2]), .B(p[1]), .RESET_B(reset_b), .Q(p21));
  INCL1W11OF2X2 u_g21n (.A(g[2]), .B(pg21), .Q(g21_n));
  INVX1 u_g21 (.A(g21_n), .Y(g21));
  INCL1W11OF2X2 u_k21n (.A(k[2]), .B(pk21), .Q(k21_n));
  INVX1 u_k21 (.A(k21_n), .Y(k21));

  // [3:2]
  RNCL2W11OF2X1 u_pg32 (.A(p[3]), .B(g[2]), .RESET_B(reset_b), .Q(pg32));
  RNCL2W11OF2X1 u_pk32 (.A(p[3]), .B(k[2]), .RESET_B(reset_b), .Q(pk32));
  RNCL2W11OF2X1 u_p32 (.A(p[3]), .B(p[2]), .RESET_B(reset_b), .Q(p32));
  INCL1W11OF2X2 u_g32n (.A(g[3]), .B(pg32), .Q(g32_n));
  INVX1 u_g32 (.A(g32_n), .Y(g32));
  INCL1W11OF2X2 u_k32n (.A(k[3]), .B(pk32), .Q(k32_n));
  INVX1 u_k32 (.A(k32_n), .Y(k32));

  // 4. prefix level 2: c2 = [2:0]
  RNCL2W11OF2X1 u_pc2t (.A(p21), .B(c0_t), .RESET_B(reset_b), .Q(pc2_t));
  RNCL2W11OF2X1 u_pc2f (.A(p21), .B(c0_f), .RESET_B(reset_b), .Q(pc2_f));
  INCL1W11OF2X2 u_c2tn (.A(g21), .B(pc2_t), .Q(c2t_n));
  INVX1 u_c2t (.A(c2t_n), .Y(c2_t));
  INCL1W11OF2X2 u_c2fn (.A(k21), .B(pc2_f), .Q(c2f_n));
  INVX1 u_c2f (.A(c2f_n), .Y(c2_f));

  // co = c3 = [3:0], driven off the slice by INVX4
  RNCL2W11OF2X1 u_pc3t (.A(p32), .B(c1_t), .RESET_B(reset_b), .Q(pc3_t));
  RNCL2W11OF2X1 u_pc3f (.A(p32), .B(c1_f), .RESET_B(reset_b), .Q(pc3_f));
  INCL1W11OF2X2 u_cotn (.A(g32), .B(pc3_t), .Q(co_tn));
  INVX4 u_cot (.A(co_tn), .Y(co_t));
  INCL1W11OF2X2 u_cofn (.A(k32), .B(pc3_f), .Q(co_fn));
  INVX4 u_cof (.A(co_fn), .Y(co_f));

  // 5. sums: s_t = p.c_f + e.c_t, s_f = p.c_t + e.c_f
  RNCL2W11OF2X1 u_st0p (.A(p[0]), .B(ci_f), .RESET_B(reset_b), .Q(st_pc[0]));
  RNCL2W11OF2X1 u_st0e (.A(e[0]), .B(ci_t), .RESET_B(reset_b), .Q(st_ec[0]));
  RNCL2W11OF2X1 u_sf0p (.A(p[0]), .B(ci_t), .RESET_B(reset_b), .Q(sf_pc[0]));
  RNCL2W11OF2X1 u_sf0e (.A(e[0]), .B(ci_f), .RESET_B(reset_b), .Q(sf_ec[0]));
  INCL1W11OF2X2 u_st0n (.A(st_pc[0]), .B(st_ec[0]), .Q(st_n[0]));
  INVX1 u_st0 (.A(st_n[0]), .Y(s_t[0]));
  INCL1W11OF2X2 u_sf0n (.A(sf_pc[0]), .B(sf_ec[0]), .Q(sf_n[0]));
  INVX1 u_sf0 (.A(sf_n[0]), .Y(s_f[0]));

  RNCL2W11OF2X1 u_st1p (.A(p[1]), .B(c0_f), .RESET_B(reset_b), .Q(st_pc[1]));
  RNCL2W11OF2X1 u_st1e (.A(e[1]), .B(c0_t), .RESET_B(reset_b), .Q(st_ec[1]));
  RNCL2W11OF2X1 u_sf1p (.A(p[1]), .B(c0_t), .RESET_B(reset_b), .Q(sf_pc[1]));
  RNCL2W11OF2X1 u_sf1e (.A(e[1]), .B(c0_f), .RESET_B(reset_b), .Q(sf_ec[1]));
  INCL1W11OF2X2 u_st1n (.A(st_pc[1]), .B(st_ec[1]), .Q(st_n[1]));
  INVX1 u_st1 (.A(st_n[1]), .Y(s_t[1]));
  INCL1W11OF2X2 u_sf1n (.A(sf_pc[1]), .B(sf_ec[1]), .Q(sf_n[1]));
  INVX1 u_sf1 (.A(sf_n[1]), .Y(s_f[1]));

  RNCL2W11OF2X1 u_st2p (.A(p[2]), .B(c1_f), .RESET_B(reset_b), .Q(st_pc[2]));
  RNCL2W11OF2X1 u_st2e (.A(e[2]), .B(c1_t), .RESET_B(reset_b), .Q(st_ec[2]));
  RNCL2W11OF2X1 u_sf2p (.A(p[2]), .B(c1_t), .RESET_B(reset_b), .Q(sf_pc[2]));
  RNCL2W11OF2X1 u_sf2e (.A(e[2]), .B(c1_f), .RESET_B(reset_b), .Q(sf_ec[2]));
  INCL1W11OF2X2 u_st2n (.A(st_pc[2]), .B(st_ec[2]), .Q(st_n[2]));
  INVX1 u_st2 (.A(st_n[2]), .Y(s_t[2]));
  INCL1W11OF2X2 u_sf2n (.A(sf_pc[2]), .B(sf_ec[2]), .Q(sf_n[2]));
  INVX1 u_sf2 (.A(sf_n[2]), .Y(s_f[2]));

  RNCL2W11OF2X1 u_st3p (.A(p[3]), .B(c2_f), .RESET_B(reset_b), .Q(st_pc[3]));
  RNCL2W11OF2X1 u_st3e (.A(e[3]), .B(c2_t), .RESET_B(reset_b), .Q(st_ec[3]));
  RNCL2W11OF2X1 u_sf3p (.A(p[3]), .B(c2_t), .RESET_B(reset_b), .Q(sf_pc[3]));
  RNCL2W11OF2X1 u_sf3e (.A(e[3]), .B(c2_f), .RESET_B(reset_b), .Q(sf_ec[3]));
  INCL1W11OF2X2 u_st3n (.A(st_pc[3]), .B(st_ec[3]), .Q(st_n[3]));
  INVX1 u_st3 (.A(st_n[3]), .Y(s_t[3]));
  INCL1W11OF2X2 u_sf3n (.A(sf_pc[3]), .B(sf_ec[3]), .Q(sf_n[3]));
  INVX1 u_sf3 (.A(sf_n[3]), .Y(s_f[3]));

  // 6. completion: valid = t | f of each output pair and of each operand pair, whose rails are
  // every domino data input of the slice
  INCL1W11OF2X2 u_vs0n (.A(s_t[0]), .B(s_f[0]), .Q(vs_n[0]));
  INVX1 u_vs0 (.A(vs_n[0]), .Y(vs[0]));
  INCL1W11OF2X2 u_vs1n (.A(s_t[1]), .B(s_f[1]), .Q(vs_n[1]));
  INVX1 u_vs1 (.A(vs_n[1]), .Y(vs[1]));
  INCL1W11OF2X2 u_vs2n (.A(s_t[2]), .B(s_f[2]), .Q(vs_n[2]));
  INVX1 u_vs2 (.A(vs_n[2]), .Y(vs[2]));
  INCL1W11OF2X2 u_vs3n (.A(s_t[3]), .B(s_f[3]), .Q(vs_n[3]));
  INVX1 u_vs3 (.A(vs_n[3]), .Y(vs[3]));
  INCL1W11OF2X2 u_vcon (.A(co_t), .B(co_f), .Q(vco_n));
  INVX1 u_vco (.A(vco_n), .Y(vco));

  INCL1W11OF2X2 u_va0n (.A(a_t[0]), .B(a_f[0]), .Q(va_n[0]));
  INVX1 u_va0 (.A(va_n[0]), .Y(va[0]));
  INCL1W11OF2X2 u_va1n (.A(a_t[1]), .B(a_f[1]), .Q(va_n[1]));
  INVX1 u_va1 (.A(va_n[1]), .Y(va[1]));
  INCL1W11OF2X2 u_va2n (.A(a_t[2]), .B(a_f[2]), .Q(va_n[2]));
  INVX1 u_va2 (.A(va_n[2]), .Y(va[2]));
  INCL1W11OF2X2 u_va3n (.A(a_t[3]), .B(a_f[3]), .Q(va_n[3]));
  INVX1 u_va3 (.A(va_n[3]), .Y(va[3]));
  INCL1W11OF2X2 u_vb0n (.A(b_t[0]), .B(b_f[0]), .Q(vb_n[0]));
  INVX1 u_vb0 (.A(vb_n[0]), .Y(vb[0]));
  INCL1W11OF2X2 u_vb1n (.A(b_t[1]), .B(b_f[1]), .Q(vb_n[1]));
  INVX1 u_vb1 (.A(vb_n[1]), .Y(vb[1]));
  INCL1W11OF2X2 u_vb2n (.A(b_t[2]), .B(b_f[2]), .Q(vb_n[2]));
  INVX1 u_vb2 (.A(vb_n[2]), .Y(vb[2]));
  INCL1W11OF2X2 u_vb3n (.A(b_t[3]), .B(b_f[3]), .Q(vb_n[3]));
  INVX1 u_vb3 (.A(vb_n[3]), .Y(vb[3]));

  RNCL2W11OF2X1 u_dab0 (.A(va[0]), .B(vb[0]), .RESET_B(reset_b), .Q(d_ab0));
  RNCL2W11OF2X1 u_dab1 (.A(va[1]), .B(vb[1]), .RESET_B(reset_b), .Q(d_ab1));
  RNCL2W11OF2X1 u_dab2 (.A(va[2]), .B(vb[2]), .RESET_B(reset_b), .Q(d_ab2));
  RNCL2W11OF2X1 u_dab3 (.A(va[3]), .B(vb[3]), .RESET_B(reset_b), .Q(d_ab3));
  RNCL2W11OF2X1 u_dab01 (.A(d_ab0), .B(d_ab1), .RESET_B(reset_b), .Q(d_ab01));
  RNCL2W11OF2X1 u_dab23 (.A(d_ab2), .B(d_ab3), .RESET_B(reset_b), .Q(d_ab23));
  RNCL2W11OF2X1 u_din (.A(d_ab01), .B(d_ab23), .RESET_B(reset_b), .Q(d_in));
  RNCL2W11OF2X1 u_ds01 (.A(vs[0]), .B(vs[1]), .RESET_B(reset_b), .Q(d_s01));
  RNCL2W11OF2X1 u_ds23 (.A(vs[2]), .B(vs[3]), .RESET_B(reset_b), .Q(d_s23));
  RNCL2W11OF2X1 u_ds (.A(d_s01), .B(d_s23), .RESET_B(reset_b), .Q(d_s));
  RNCL2W11OF2X1 u_dout (.A(d_s), .B(vco), .RESET_B(reset_b), .Q(d_out));

  // the root joins the operand and output halves; C held low makes the 2-of-3 gate a
  // C-element, which needs no reset of its own because both halves reset to 0
  TIEHILO u_tie (.HI(tie_hi), .LO(tie_lo));
  NCL2W111OF3X1 u_droot (.A(d_in), .B(d_out), .C(tie_lo), .Q(d_root));
  BUFX2 u_done (.A(d_root), .X(done));
endmodule
