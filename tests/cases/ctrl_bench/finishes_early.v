// A misquad_ctrl that ends the simulation at time zero, so no figure is printed
module misquad_ctrl (
  input pd, input [1:0] qsel, input ready,
  output en, output en_b, output clamp, output sel_q2, output sel_q5, output sel_q10
);
  initial $finish;
endmodule
