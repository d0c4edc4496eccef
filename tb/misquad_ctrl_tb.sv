// Self-checking testbench of misquad_ctrl around the real-number model of the filter
`timescale 1ns / 1ps

module misquad_ctrl_tb;

  localparam real T_STEP = 1.0e-9;
  localparam real T_BIAS = 0.4e-6;
  localparam real F0 = 0.95e6;
  localparam real AMPLITUDE = 0.1;
  localparam real PI = 3.141592653589793;
  localparam int STEPS_PER_US = 1000;
  localparam int REPORTED_FAILURES = 20;

  logic step_clk = 1'b0;
  logic pd;
  logic [1:0] qsel;
  logic en, en_b, clamp, sel_q2, sel_q5, sel_q10, bias_good;
  real vin = 0.0;
  real bp, lp;

  misquad_ctrl dut (
    .pd(pd), .qsel(qsel), .ready(bias_good),
    .en(en), .en_b(en_b), .clamp(clamp),
    .sel_q2(sel_q2), .sel_q5(sel_q5), .sel_q10(sel_q10)
  );

  misquad_model #(.T_BIAS(T_BIAS), .T_STEP(T_STEP)) filter (
    .step_clk(step_clk), .en(en), .clamp(clamp),
    .sel_q2(sel_q2), .sel_q5(sel_q5), .sel_q10(sel_q10),
    .vin(vin), .bp(bp), .lp(lp), .bias_good(bias_good)
  );

  always #(T_STEP * 0.5e9) step_clk = ~step_clk;

  // input tone, present from time zero
  real tone_frequency = F0;

  always @(negedge step_clk)
    vin = AMPLITUDE * $sin(2.0 * PI * tone_frequency * $realtime * 1.0e-9);

  // Icarus 13 reads any concatenation as unknown in $isunknown, so the
  // outputs are packed into an argument first.
  function automatic bit known(input logic [5:0] value);
    return !$isunknown(value);
  endfunction

  // check counting
  int checks = 0;
  int failures = 0;

  function automatic void check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= REPORTED_FAILURES)
        $display("FAIL at %0.1f ns: %s (pd=%b qsel=%b ready=%b en=%b en_b=%b clamp=%b sel=%b%b%b bp=%g)",
                 $realtime, what, pd, qsel, bias_good, en, en_b, clamp, sel_q2, sel_q5, sel_q10, bp);
    end
  endfunction

  // The control table, checked in the middle of every model step. The
  // stimulus moves on rising edges, so every output has settled by then.
  logic clamp_before = 1'b0;

  always @(negedge step_clk) begin
    check(known({en, en_b, clamp, sel_q2, sel_q5, sel_q10}), "every output known");

    if (pd === 1'b1) begin
      check({en, en_b, clamp} === 3'b011, "power-down: en low, en_b high, clamp high");
      check({sel_q2, sel_q5, sel_q10} === 3'b000, "power-down: no sel");
    end else begin
      check({en, en_b} === 2'b10, "live: en high, en_b low");
      check(!$isunknown(bias_good) && clamp === !bias_good, "live: clamp high until bias-good");
      case (qsel)
        2'b00: check({sel_q2, sel_q5, sel_q10} === 3'b100, "qsel 00: sel_q2 alone");
        2'b01: check({sel_q2, sel_q5, sel_q10} === 3'b010, "qsel 01: sel_q5 alone");
        2'b10, 2'b11: check({sel_q2, sel_q5, sel_q10} === 3'b001, "qsel 1x: sel_q10 alone");
        default: check(1'b0, "the testbench drives qsel unknown while live");
      endcase
    end

    // the model has taken a step with the clamp closed
    if (clamp_before)
      check(bp == 0.0 && lp == 0.0, "bp and lp held at zero while clamped");
    clamp_before = (clamp === 1'b1);
  end

  // stimulus helpers, every change on a rising edge
  task automatic steps(input int count);
    repeat (count) @(posedge step_clk);
  endtask

  task automatic set_inputs(input logic pd_value, input logic [1:0] qsel_value);
    @(posedge step_clk);
    pd <= pd_value;
    qsel <= qsel_value;
  endtask

  // Release pd and wait for the clamp to open. The wait is bounded by a
  // count of steps, and a clamp that opens early or never counts as a failure.
  task automatic release_and_wait(output real wait_us);
    int count;
    @(posedge step_clk);
    pd <= 1'b0;
    for (count = 0; count < 10 * T_BIAS / T_STEP; count++) begin
      @(negedge step_clk);
      if (clamp === 1'b0) break;
    end
    wait_us = count * T_STEP * 1.0e6;
    check(clamp === 1'b0, "clamp opens within ten bias wake-up times");
    check(wait_us >= 0.9 * T_BIAS * 1.0e6, "clamp held through the bias wake-up after the last release");
  endtask

  // Gain of one tone from bp, by correlation over whole periods after the settling time
  task automatic tone_gain(input real frequency, input real settle_s, output real gain);
    real sum_sin, sum_cos, phase;
    int count, window;
    tone_frequency = frequency;
    steps(int'(settle_s / T_STEP));
    window = int'($ceil(5.0e-6 * frequency) / frequency / T_STEP);
    sum_sin = 0.0;
    sum_cos = 0.0;
    for (count = 0; count < window; count++) begin
      @(negedge step_clk);
      phase = 2.0 * PI * frequency * $realtime * 1.0e-9;
      sum_sin += bp * $sin(phase);
      sum_cos += bp * $cos(phase);
    end
    gain = 2.0 * $sqrt(sum_sin ** 2 + sum_cos ** 2) / window / AMPLITUDE;
  endtask

  // Gain at f0 and its ratio to the larger gain an octave either side. The
  // settling time is six envelope time constants 2Q/w0 of the nominal Q.
  task automatic selectivity(input real q, output real gain_f0, output real ratio);
    real settle_s, gain_low, gain_high;
    settle_s = 6.0 * 2.0 * q / (2.0 * PI * F0);
    tone_gain(0.5 * F0, settle_s, gain_low);
    tone_gain(2.0 * F0, settle_s, gain_high);
    tone_gain(F0, settle_s, gain_f0);
    ratio = gain_f0 / (gain_low > gain_high ? gain_low : gain_high);
  endtask

  logic [1:0] qsel_codes [8] = '{2'b00, 2'b01, 2'b10, 2'b11, 2'bx0, 2'b0x, 2'bz1, 2'b1z};
  real ready_us, wait_us;
  real gain_q2, gain_q5, gain_q10, gain_again;
  real ratio_q2, ratio_q5, ratio_q10;

  initial begin
    // power-down from time zero, qsel unknown, then floating, then every code
    pd = 1'b1;
    qsel = 2'bxx;
    steps(2 * STEPS_PER_US);
    set_inputs(1'b1, 2'bzz);
    steps(2 * STEPS_PER_US);
    foreach (qsel_codes[index]) begin
      set_inputs(1'b1, qsel_codes[index]);
      steps(STEPS_PER_US / 5);
    end

    // release at Q = 2, then live Q changes
    set_inputs(1'b1, 2'b00);
    release_and_wait(ready_us);
    selectivity(2.0, gain_q2, ratio_q2);
    check(gain_q2 > 0.5, "a tone at f0 passes at Q = 2");

    set_inputs(1'b0, 2'b01);
    selectivity(5.0, gain_q5, ratio_q5);
    set_inputs(1'b0, 2'b10);
    selectivity(10.0, gain_q10, ratio_q10);
    check(ratio_q2 < ratio_q5 && ratio_q5 < ratio_q10, "selectivity rises from Q = 2 to 5 to 10");
    set_inputs(1'b0, 2'b11);
    steps(STEPS_PER_US);

    // pd pulse shorter than the bias wake-up, while live
    set_inputs(1'b1, 2'b11);
    steps(int'(0.25 * T_BIAS / T_STEP));
    release_and_wait(wait_us);
    steps(STEPS_PER_US);

    // pd again while the clamp still waits for bias-good, with qsel moving
    set_inputs(1'b1, 2'bxx);
    steps(STEPS_PER_US / 2);
    set_inputs(1'b1, 2'b00);
    set_inputs(1'b0, 2'b00);
    steps(int'(0.5 * T_BIAS / T_STEP));
    check(clamp === 1'b1, "clamp still closed halfway through the bias wake-up");
    set_inputs(1'b1, 2'bzz);
    steps(50);
    set_inputs(1'b1, 2'b00);
    release_and_wait(wait_us);
    tone_gain(F0, 6.0 * 2.0 * 2.0 / (2.0 * PI * F0), gain_again);
    check(gain_again > 0.5, "a tone at f0 passes again after the pd pulses");

    // power-down with qsel floating
    set_inputs(1'b1, 2'bzz);
    steps(2 * STEPS_PER_US);

    $display("ready_us = %0.4f", ready_us);
    $display("gain_f0_q2 = %0.4f", gain_q2);
    $display("selectivity_q2 = %0.3f", ratio_q2);
    $display("selectivity_q5 = %0.3f", ratio_q5);
    $display("selectivity_q10 = %0.3f", ratio_q10);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
