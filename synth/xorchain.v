// Eight non-inverting xor2_1 stages that alternate hd (path on A) and hdll (path on B),
// with the other input tied low. Each hd stage's net also drives hdll o22ai_2 A1 and
// each hdll stage's net hd o22ai_2 B2, tied so that the receiver's output switches,
// and each receiver's output is a port of its own.
module xorchain (in, out, r1, r2, r3, r4, r5, r6, r7, r8);
  input in;
  output out, r1, r2, r3, r4, r5, r6, r7, r8;
  wire n1, n2, n3, n4, n5, n6, n7;

  sky130_fd_sc_hd__xor2_1 s1 (.A(in), .B(1'b0), .X(n1));
  sky130_fd_sc_hdll__o22ai_2 t1 (.A1(n1), .A2(1'b0), .B1(1'b0), .B2(1'b1), .Y(r1));
  sky130_fd_sc_hdll__xor2_1 s2 (.A(1'b0), .B(n1), .X(n2));
  sky130_fd_sc_hd__o22ai_2 t2 (.A1(1'b0), .A2(1'b1), .B1(1'b0), .B2(n2), .Y(r2));
  sky130_fd_sc_hd__xor2_1 s3 (.A(n2), .B(1'b0), .X(n3));
  sky130_fd_sc_hdll__o22ai_2 t3 (.A1(n3), .A2(1'b0), .B1(1'b0), .B2(1'b1), .Y(r3));
  sky130_fd_sc_hdll__xor2_1 s4 (.A(1'b0), .B(n3), .X(n4));
  sky130_fd_sc_hd__o22ai_2 t4 (.A1(1'b0), .A2(1'b1), .B1(1'b0), .B2(n4), .Y(r4));
  sky130_fd_sc_hd__xor2_1 s5 (.A(n4), .B(1'b0), .X(n5));
  sky130_fd_sc_hdll__o22ai_2 t5 (.A1(n5), .A2(1'b0), .B1(1'b0), .B2(1'b1), .Y(r5));
  sky130_fd_sc_hdll__xor2_1 s6 (.A(1'b0), .B(n5), .X(n6));
  sky130_fd_sc_hd__o22ai_2 t6 (.A1(1'b0), .A2(1'b1), .B1(1'b0), .B2(n6), .Y(r6));
  sky130_fd_sc_hd__xor2_1 s7 (.A(n6), .B(1'b0), .X(n7));
  sky130_fd_sc_hdll__o22ai_2 t7 (.A1(n7), .A2(1'b0), .B1(1'b0), .B2(1'b1), .Y(r7));
  sky130_fd_sc_hdll__xor2_1 s8 (.A(1'b0), .B(n7), .X(out));
  sky130_fd_sc_hd__o22ai_2 t8 (.A1(1'b0), .A2(1'b1), .B1(1'b0), .B2(out), .Y(r8));
endmodule
