// Gate-level misquad_ctrl as the flow maps it
module misquad_ctrl (clamp, en, en_b, pd, ready, sel_q10, sel_q2, sel_q5, qsel);
  output clamp, en, en_b, sel_q10, sel_q2, sel_q5;
  input pd, ready;
  input [1:0] qsel;
  wire clamp_raw, en_raw, gated0, gated1, sel_q10_raw, sel_q2_raw, sel_q5_raw;

  sky130_fd_sc_hd__inv_1 u_en_inv (.A(pd), .Y(en_raw));
  sky130_fd_sc_hd__nor3b_2 u_q5 (.A(pd), .B(gated0), .C_N(gated1), .Y(sel_q5_raw));
  sky130_fd_sc_hd__nor2_1 u_q10 (.A(pd), .B(gated1), .Y(sel_q10_raw));
  sky130_fd_sc_hd__nand2b_1 u_clamp (.A_N(pd), .B(ready), .Y(clamp_raw));
  sky130_fd_sc_hd__and2_1 u_q2 (.A(gated1), .B(gated0), .X(sel_q2_raw));
  sky130_fd_sc_hd__buf_4 u_clamp_buf (.A(clamp_raw), .X(clamp));
  sky130_fd_sc_hd__buf_4 u_en_b_buf (.A(pd), .X(en_b));
  sky130_fd_sc_hd__buf_4 u_en_buf (.A(en_raw), .X(en));
  sky130_fd_sc_hd__nor2_1 u_qsel0_gate (.A(qsel[0]), .B(pd), .Y(gated0));
  sky130_fd_sc_hd__nor2_1 u_qsel1_gate (.A(qsel[1]), .B(pd), .Y(gated1));
  sky130_fd_sc_hd__buf_4 u_sel_q10_buf (.A(sel_q10_raw), .X(sel_q10));
  sky130_fd_sc_hd__buf_4 u_sel_q2_buf (.A(sel_q2_raw), .X(sel_q2));
  sky130_fd_sc_hd__buf_4 u_sel_q5_buf (.A(sel_q5_raw), .X(sel_q5));
endmodule
