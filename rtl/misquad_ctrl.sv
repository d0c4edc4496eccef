// Misquad control decoder: pd and qsel set the bias enables, the z clamps and
// the one R2 tap switch that is closed. Each qsel pin reaches the logic only
// through a kit NOR2 with pd, so a pin left floating in power-down sees a gate
// whose output is held low and nothing downstream draws crowbar current. The
// clamp stays on until the bias reports ready, and every output has a kit buffer.

module misquad_ctrl (
  input  logic       pd,
  input  logic [1:0] qsel,
  input  logic       ready,
  output logic       en,
  output logic       en_b,
  output logic       clamp,
  output logic       sel_q2,
  output logic       sel_q5,
  output logic       sel_q10
);

  // qsel input gates, low while pd is high
  logic [1:0] qsel_gated_n;

  (* keep *) sky130_fd_sc_hd__nor2_1 u_qsel0_gate (.A(qsel[0]), .B(pd), .Y(qsel_gated_n[0]));
  (* keep *) sky130_fd_sc_hd__nor2_1 u_qsel1_gate (.A(qsel[1]), .B(pd), .Y(qsel_gated_n[1]));

  // decode
  logic en_raw, en_b_raw, clamp_raw, sel_q2_raw, sel_q5_raw, sel_q10_raw;

  assign en_raw      = ~pd;
  assign en_b_raw    = pd;
  assign clamp_raw   = pd | ~ready;
  assign sel_q2_raw  = qsel_gated_n[1] & qsel_gated_n[0];
  assign sel_q5_raw  = qsel_gated_n[1] & ~qsel_gated_n[0] & ~pd;
  assign sel_q10_raw = ~qsel_gated_n[1] & ~pd;

  // output drivers
  (* keep *) sky130_fd_sc_hd__buf_4 u_en_buf      (.A(en_raw),      .X(en));
  (* keep *) sky130_fd_sc_hd__buf_4 u_en_b_buf    (.A(en_b_raw),    .X(en_b));
  (* keep *) sky130_fd_sc_hd__buf_4 u_clamp_buf   (.A(clamp_raw),   .X(clamp));
  (* keep *) sky130_fd_sc_hd__buf_2 u_sel_q2_buf  (.A(sel_q2_raw),  .X(sel_q2));
  (* keep *) sky130_fd_sc_hd__buf_2 u_sel_q5_buf  (.A(sel_q5_raw),  .X(sel_q5));
  (* keep *) sky130_fd_sc_hd__buf_2 u_sel_q10_buf (.A(sel_q10_raw), .X(sel_q10));

endmodule
