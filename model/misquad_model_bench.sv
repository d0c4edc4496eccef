// Model bench: wake-up from en, then either a tone sweep of the bandpass and
// lowpass gains or one large tone whose harmonics are measured at the pins
`timescale 1ns/1ps

module misquad_model_bench;

  // model parameters, set from the block simulations with -P
  parameter real GM       = 38.3e-6;
  parameter real TAU      = 0.26e-9;
  parameter real A3       = -0.05;
  parameter real I_MAX    = 27.0e-6;
  parameter real RZ       = 17.2e6;
  parameter real C        = 6.40e-12;
  parameter real CZ       = 0.20e-12;
  parameter real R2_Q2    = 52.0e3;
  parameter real R2_Q5    = 130.0e3;
  parameter real R2_Q10   = 260.0e3;
  parameter real R_SWITCH = 12.0;
  parameter real R_SOURCE = 1.0e3;
  parameter real BETA     = 0.79;
  parameter real Z_CLIP   = 0.6;
  parameter real T_BIAS   = 0.4e-6;
  parameter real T_SETTLE = 1.0e-6;
  parameter real T_STEP   = 5.0e-9;

  // what to run: MODE 0 sweeps POINTS tones over F_START to F_STOP at AMPLITUDE,
  // MODE 1 runs one tone at F_TONE and prints the harmonic levels at bp
  parameter int  MODE      = 0;
  parameter int  QCODE     = 1;
  parameter real AMPLITUDE = 0.01;
  parameter real F_START   = 0.5e6;
  parameter real F_STOP    = 2.0e6;
  parameter int  POINTS    = 121;
  parameter real F_TONE    = 0.95e6;
  parameter real SETTLE_S  = 25.0e-6;
  parameter int  PERIODS   = 10;

  localparam real PI = 3.141592653589793;

  logic step_clk = 1'b0;
  logic en = 1'b0;
  logic clamp = 1'b1;
  logic bias_good, settled;
  real vin = 0.0;
  real bp, lp;

  // the control's decode of a fixed qsel
  wire sel_q2 = en && (QCODE == 0);
  wire sel_q5 = en && (QCODE == 1);
  wire sel_q10 = en && (QCODE >= 2);

  always @(posedge step_clk) clamp <= !(en && bias_good);

  misquad_model #(
    .GM(GM), .TAU(TAU), .A3(A3), .I_MAX(I_MAX), .RZ(RZ), .C(C), .CZ(CZ),
    .R2_Q2(R2_Q2), .R2_Q5(R2_Q5), .R2_Q10(R2_Q10), .R_SWITCH(R_SWITCH), .R_SOURCE(R_SOURCE),
    .BETA(BETA), .Z_CLIP(Z_CLIP), .T_BIAS(T_BIAS), .T_SETTLE(T_SETTLE), .T_STEP(T_STEP)
  ) dut (
    .step_clk(step_clk), .en(en), .clamp(clamp),
    .sel_q2(sel_q2), .sel_q5(sel_q5), .sel_q10(sel_q10),
    .vin(vin), .bp(bp), .lp(lp), .bias_good(bias_good), .settled(settled)
  );

  always #(T_STEP * 0.5e9) step_clk = ~step_clk;

  // amplitude of harmonic k of bp and lp over whole periods of a tone
  real now_s, phase;
  real bp_c[1:5], bp_s[1:5], lp_c, lp_s;

  // The tone is pulled onto a whole number of steps per PERIODS periods, so
  // that the fundamental leaks nothing into the harmonics.
  real tone_freq;

  task automatic tone(input real freq, input real amp, input real settle_s);
    int steps, measured;
    measured = int'(PERIODS / freq / T_STEP);
    freq = PERIODS / (measured * T_STEP);
    tone_freq = freq;
    steps = int'(settle_s / T_STEP);
    for (int i = 0; i < steps; i++) begin
      @(negedge step_clk);
      vin = amp * $sin(2.0 * PI * freq * $realtime * 1.0e-9);
    end
    for (int k = 1; k <= 5; k++) begin
      bp_c[k] = 0.0;
      bp_s[k] = 0.0;
    end
    lp_c = 0.0;
    lp_s = 0.0;
    for (int i = 0; i < measured; i++) begin
      @(negedge step_clk);
      now_s = $realtime * 1.0e-9;
      vin = amp * $sin(2.0 * PI * freq * now_s);
      @(posedge step_clk);
      #(T_STEP * 0.25e9);
      for (int k = 1; k <= 5; k++) begin
        phase = 2.0 * PI * k * freq * now_s;
        bp_c[k] += bp * $cos(phase);
        bp_s[k] += bp * $sin(phase);
      end
      lp_c += lp * $cos(2.0 * PI * freq * now_s);
      lp_s += lp * $sin(2.0 * PI * freq * now_s);
    end
    for (int k = 1; k <= 5; k++) begin
      bp_c[k] = 2.0 * $sqrt(bp_c[k] ** 2 + bp_s[k] ** 2) / measured;
    end
    lp_c = 2.0 * $sqrt(lp_c ** 2 + lp_s ** 2) / measured;
  endtask

  real en_time, bias_time, settle_time, frequency;

  initial begin
    if (MODE < 0 || MODE > 1 || (MODE == 0 && POINTS < 10) || AMPLITUDE <= 0.0 || PERIODS < 1)
      $fatal(1, "model bench: MODE %0d, POINTS %0d, AMPLITUDE %g, PERIODS %0d are not a run",
             MODE, POINTS, AMPLITUDE, PERIODS);

    // wake-up from en
    repeat (10) @(negedge step_clk);
    en = 1'b1;
    en_time = $realtime;
    wait (bias_good);
    bias_time = $realtime;
    wait (settled);
    settle_time = $realtime;
    $display("bias_good_us = %0.6f", (bias_time - en_time) * 1.0e-3);
    $display("settled_us = %0.6f", (settle_time - en_time) * 1.0e-3);

    if (MODE == 0) begin
      for (int k = 0; k < POINTS; k++) begin
        frequency = F_START * ((F_STOP / F_START) ** (real'(k) / (POINTS - 1)));
        tone(frequency, AMPLITUDE, SETTLE_S);
        $display("point %0.9e %0.9e %0.9e", tone_freq, bp_c[1] / AMPLITUDE, lp_c / AMPLITUDE);
      end
    end else begin
      tone(F_TONE, AMPLITUDE, SETTLE_S);
      $display("tone_mhz = %0.9f", tone_freq * 1.0e-6);
      $display("harmonics %0.9e %0.9e %0.9e %0.9e %0.9e", bp_c[1], bp_c[2], bp_c[3], bp_c[4], bp_c[5]);
    end
    $display("done");
    $finish;
  end

endmodule
