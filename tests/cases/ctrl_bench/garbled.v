module misquad_ctrl (pd, qsel, ready, en, en_b, clamp, sel_q2, sel_q5, sel_q10)
  input pd
endmodule
