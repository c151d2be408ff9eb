// Paths that alternate between hd and hdll cells of all six functions
module mixed (in1, in2, in3, in4, in5, in6, in7, in8, in9, in10, in11, y1, y2, y3, y4);
  input in1, in2, in3, in4, in5, in6, in7, in8, in9, in10, in11;
  output y1, y2, y3, y4;
  wire a1, a2, a3, a4, a5;
  wire b1, b2, b3, b4, b5;

  // hd first
  sky130_fd_sc_hd__inv_8 u1 (.A(in1), .Y(a1));
  sky130_fd_sc_hdll__nand3_1 u2 (.A(a1), .B(in2), .C(in3), .Y(a2));
  sky130_fd_sc_hd__a21oi_1 u3 (.A1(a2), .A2(in4), .B1(in5), .Y(a3));
  sky130_fd_sc_hdll__o22ai_2 u4 (.A1(a3), .A2(in6), .B1(in7), .B2(in8), .Y(a4));
  sky130_fd_sc_hd__xor2_1 u5 (.A(a4), .B(in9), .X(a5));
  sky130_fd_sc_hdll__mux2_1 u6 (.A0(in10), .A1(in11), .S(a5), .X(y1));

  // hdll first
  sky130_fd_sc_hdll__inv_8 v1 (.A(in1), .Y(b1));
  sky130_fd_sc_hd__nand3_1 v2 (.A(in2), .B(b1), .C(in3), .Y(b2));
  sky130_fd_sc_hdll__a21oi_1 v3 (.A1(in4), .A2(in5), .B1(b2), .Y(b3));
  sky130_fd_sc_hd__o22ai_2 v4 (.A1(in6), .A2(in7), .B1(in8), .B2(b3), .Y(b4));
  sky130_fd_sc_hdll__xor2_1 v5 (.A(in9), .B(b4), .X(b5));
  sky130_fd_sc_hd__mux2_1 v6 (.A0(in10), .A1(in11), .S(b5), .X(y2));

  // a branch of each chain, and hd mux2_1 through its data inputs alone
  sky130_fd_sc_hdll__inv_8 w1 (.A(a3), .Y(y3));
  sky130_fd_sc_hd__mux2_1 w2 (.A0(a4), .A1(b4), .S(1'b0), .X(y4));
endmodule
