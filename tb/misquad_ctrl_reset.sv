// Reset test of misquad_ctrl: pd high from time zero with qsel and ready at every level
`timescale 1ns / 1ps

module misquad_ctrl_reset;

  logic pd;
  logic [1:0] qsel;
  logic ready;
  logic en, en_b, clamp, sel_q2, sel_q5, sel_q10;

  misquad_ctrl dut (
    .pd(pd), .qsel(qsel), .ready(ready),
    .en(en), .en_b(en_b), .clamp(clamp),
    .sel_q2(sel_q2), .sel_q5(sel_q5), .sel_q10(sel_q10)
  );

  // power-down row of the table, as en, en_b, clamp, sel_q2, sel_q5, sel_q10
  localparam logic [5:0] POWER_DOWN = 6'b011000;
  string names [6] = '{"en", "en_b", "clamp", "sel_q2", "sel_q5", "sel_q10"};

  logic levels [4] = '{1'bx, 1'bz, 1'b0, 1'b1};
  logic [5:0] outputs;
  int states = 0;
  int unknown = 0;
  int wrong = 0;

  // An output counts once for each input state in which it is X or Z
  // (unknown) or a known level other than the table's (wrong), and the
  // figure unknown_outputs is the sum of both.
  initial begin
    pd = 1'b1;
    foreach (levels[r]) foreach (levels[q1]) foreach (levels[q0]) begin
      ready = levels[r];
      qsel = {levels[q1], levels[q0]};
      #1;
      states++;
      outputs = {en, en_b, clamp, sel_q2, sel_q5, sel_q10};
      for (int bit_index = 0; bit_index < 6; bit_index++) begin
        if (outputs[5 - bit_index] !== 1'b0 && outputs[5 - bit_index] !== 1'b1) begin
          unknown++;
          $display("UNKNOWN %s = %b with ready=%b qsel=%b", names[bit_index], outputs[5 - bit_index], ready, qsel);
        end else if (outputs[5 - bit_index] !== POWER_DOWN[5 - bit_index]) begin
          wrong++;
          $display("WRONG %s = %b with ready=%b qsel=%b", names[bit_index], outputs[5 - bit_index], ready, qsel);
        end
      end
    end

    $display("power_down_states = %0d", states);
    $display("x_or_z_outputs = %0d", unknown);
    $display("wrong_level_outputs = %0d", wrong);
    $display("unknown_outputs = %0d", unknown + wrong);
    $finish;
  end

endmodule
