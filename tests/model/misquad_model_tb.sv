// Sweep of the model's bandpass and lowpass gain, then a clipping and a wake-up case
`timescale 1ns/1ps

module misquad_model_tb;

  parameter int QCODE = 1;
  parameter real T_STEP = 5.0e-9;

  logic step_clk = 1'b0;
  logic pd = 1'b1;
  logic [1:0] qsel = QCODE[1:0];
  real vin = 0.0;
  real bp, lp;
  logic ready;

  misquad_model #(.T_STEP(T_STEP)) dut (
    .step_clk(step_clk), .pd(pd), .qsel(qsel), .vin(vin), .bp(bp), .lp(lp), .ready(ready)
  );

  always #(T_STEP * 0.5e9) step_clk = ~step_clk;

  real now_s, frequency, amplitude, bp_peak, lp_peak;
  real wake_start, ready_time;
  int i, steps, settle;
  localparam real PI = 3.141592653589793;

  task automatic tone(input real freq, input real amp, output real bp_out, output real lp_out);
    bp_out = 0.0;
    lp_out = 0.0;
    steps = int'(40.0e-6 / T_STEP);
    settle = int'(30.0e-6 / T_STEP);
    for (i = 0; i < steps; i++) begin
      @(negedge step_clk);
      now_s = $realtime * 1.0e-9;
      vin = amp * $sin(2.0 * PI * freq * now_s);
      if (i >= settle) begin
        if (bp > bp_out) bp_out = bp;
        if (lp > lp_out) lp_out = lp;
      end
    end
  endtask

  initial begin
    // wake-up from pd
    repeat (10) @(negedge step_clk);
    pd = 1'b0;
    wake_start = $realtime;
    wait (ready);
    ready_time = ($realtime - wake_start) * 1.0e-3;
    $display("ready_us = %0.6f", ready_time);

    // sweep, 0.01 V differential input
    for (int k = 0; k <= 60; k++) begin
      frequency = 0.5e6 * (10.0 ** (k / 60.0 * 0.6));
      tone(frequency, 0.01, bp_peak, lp_peak);
      $display("point %0.6e %0.6e %0.6e", frequency, bp_peak / 0.01, lp_peak / 0.01);
    end

    // large tone at the peak, to meet the clipping level
    tone(0.95e6, 2.0, bp_peak, lp_peak);
    $display("clipped_bp = %0.6f", bp_peak);
    $finish;
  end

endmodule
