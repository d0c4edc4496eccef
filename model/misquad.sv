// Real-number model of the Misquad biquad, driven by the control logic's
// outputs. Two Gm-C integrators in a loop, each z pair with its output
// resistance Rz and parasitic capacitance Cz, R2 from the input to z2 through
// the closed tap switch and the source resistance, followers of gain beta to
// the pins. Each OTA's current lags its input by tau, bends with a cubic term
// and saturates at i_max, and the z swing clips at z_clip. Every quantity is
// differential, and the state advances by the trapezoidal rule at each rising
// edge of step_clk.

module misquad_model #(
  parameter real GM       = 38.3e-6,  // transconductance of each OTA, S
  parameter real TAU      = 0.26e-9,  // excess delay of each OTA, s
  parameter real A3       = -0.05,    // cubic term of each OTA, i = GM v (1 + A3 v^2), 1/V^2
  parameter real I_MAX    = 27.0e-6,  // saturated differential current of each OTA, A
  parameter real RZ       = 17.2e6,   // output resistance per side at each z pair, Ohm
  parameter real C        = 6.40e-12, // integrating capacitance per side, F
  parameter real CZ       = 0.20e-12, // z-node parasitic capacitance per side, F
  parameter real R2_Q2    = 52.0e3,   // R2 per side to each tap, Ohm
  parameter real R2_Q5    = 130.0e3,
  parameter real R2_Q10   = 260.0e3,
  parameter real R_SWITCH = 12.0,     // tap switch on-resistance, Ohm
  parameter real R_SOURCE = 1.0e3,    // source resistance per side, Ohm
  parameter real BETA     = 0.79,     // follower gain
  parameter real Z_CLIP   = 0.6,      // largest differential z swing, V
  parameter real T_BIAS   = 0.4e-6,   // en to bias-good, s
  parameter real T_SETTLE = 1.0e-6,   // clamp release to a settled output common mode, s
  parameter real T_STEP   = 1.0e-9    // step_clk period, s
) (
  input  logic step_clk,
  input  logic en,
  input  logic clamp,
  input  logic sel_q2,
  input  logic sel_q5,
  input  logic sel_q10,
  input  real  vin,
  output real  bp,
  output real  lp,
  output logic bias_good,
  output logic settled
);

  real z1, z2, vin_last;
  real bias_time, settle_time;
  real g_r2, c_total;
  real gm_a, gm_b;
  real m11, m12, m21, m22;
  real a11, a12, a21, a22;
  real l11, l12, l21, l22, det;
  real p1, p2;

  function automatic real clip(input real value);
    if (value > Z_CLIP) return Z_CLIP;
    if (value < -Z_CLIP) return -Z_CLIP;
    return value;
  endfunction

  // secant transconductance of i = GM v (1 + A3 v^2), held to |i| <= I_MAX
  function automatic real gm_secant(input real v);
    real g;
    g = GM * (1.0 + A3 * v * v);
    if (g < 0.0) g = 0.0;
    if (g * v > I_MAX) return I_MAX / v;
    if (g * v < -I_MAX) return -I_MAX / v;
    return g;
  endfunction

  // R2 from the input to z2: a closed tap nearer z2 shorts the string beyond
  // it, and with no tap closed the input is open (zero conductance)
  function automatic real tap_conductance(input logic q2, input logic q5, input logic q10);
    if (q2)  return 1.0 / (R2_Q2 + R_SWITCH + R_SOURCE);
    if (q5)  return 1.0 / (R2_Q5 + R_SWITCH + R_SOURCE);
    if (q10) return 1.0 / (R2_Q10 + R_SWITCH + R_SOURCE);
    return 0.0;
  endfunction

  assign g_r2 = tap_conductance(sel_q2, sel_q5, sel_q10);
  assign c_total = C + CZ;

  initial begin
    z1 = 0.0;
    z2 = 0.0;
    vin_last = 0.0;
    bias_time = 0.0;
    settle_time = 0.0;
    bias_good = 1'b0;
    settled = 1'b0;
  end

  // bias and common-mode wake-up
  always @(posedge step_clk) begin
    if (!en) begin
      bias_time <= 0.0;
      bias_good <= 1'b0;
    end else if (!bias_good) begin
      bias_time <= bias_time + T_STEP;
      bias_good <= (bias_time + T_STEP >= T_BIAS);
    end

    if (!en || clamp) begin
      settle_time <= 0.0;
      settled <= 1'b0;
    end else if (!settled) begin
      settle_time <= settle_time + T_STEP;
      settled <= (settle_time + T_STEP >= T_SETTLE);
    end
  end

  // z state: clamped, idle without bias, or one trapezoidal step of
  //   Ct z1' = -Gb (z2 - tau z2') - z1 / Rz
  //   Ct z2' =  Ga (z1 - tau z1') - z2 / Rz + (vin - z2) / R2
  // written as M x' = A x + b vin and solved as
  //   (M - h A / 2) x+ = (M + h A / 2) x + h b (vin + vin+) / 2
  always @(posedge step_clk) begin
    if (!en || clamp) begin
      z1 <= 0.0;
      z2 <= 0.0;
    end else if (bias_good) begin
      gm_a = gm_secant(z1);
      gm_b = gm_secant(z2);

      m11 = c_total;       m12 = -gm_b * TAU;
      m21 = gm_a * TAU;    m22 = c_total;
      a11 = -1.0 / RZ;     a12 = -gm_b;
      a21 = gm_a;          a22 = -(1.0 / RZ + g_r2);

      l11 = m11 - 0.5 * T_STEP * a11;
      l12 = m12 - 0.5 * T_STEP * a12;
      l21 = m21 - 0.5 * T_STEP * a21;
      l22 = m22 - 0.5 * T_STEP * a22;
      det = l11 * l22 - l12 * l21;

      p1 = (m11 + 0.5 * T_STEP * a11) * z1 + (m12 + 0.5 * T_STEP * a12) * z2;
      p2 = (m21 + 0.5 * T_STEP * a21) * z1 + (m22 + 0.5 * T_STEP * a22) * z2
           + 0.5 * T_STEP * g_r2 * (vin_last + vin);

      z1 <= clip((l22 * p1 - l12 * p2) / det);
      z2 <= clip((l11 * p2 - l21 * p1) / det);
    end
    vin_last <= vin;
  end

  // followers; the lowpass pins take z1 crossed
  assign bp = BETA * z2;
  assign lp = -BETA * z1;

endmodule
