// Real-number model of the Misquad biquad. Two Gm-C integrators in a loop,
// each z node with its output resistance Rz and parasitic capacitance Cz,
// R2 from the input to z2 through the selected tap switch and the source
// resistance, followers of gain beta to the pins, clipping of the z swing and
// the wake-up delay after pd falls. Every quantity is differential, and the
// state advances by the trapezoidal rule at each rising edge of step_clk.

module misquad_model #(
  parameter real GM       = 38.8e-6,  // transconductance of each OTA, S
  parameter real RZ       = 17.2e6,   // output resistance at each z pair, Ohm
  parameter real C        = 6.36e-12, // integrating capacitance per side, F
  parameter real CZ       = 0.14e-12, // z-node parasitic capacitance per side, F
  parameter real R2_Q2    = 51.6e3,   // R2 per side at each Q setting, Ohm
  parameter real R2_Q5    = 129.0e3,
  parameter real R2_Q10   = 258.0e3,
  parameter real R_SWITCH = 12.0,     // tap switch on-resistance, Ohm
  parameter real R_SOURCE = 1.0e3,    // source resistance per side, Ohm
  parameter real BETA     = 0.79,     // follower gain
  parameter real Z_CLIP   = 0.6,      // largest differential z swing, V
  parameter real T_WAKE   = 1.5e-6,   // pd release to ready, s
  parameter real T_STEP   = 1.0e-9    // step_clk period, s
) (
  input  logic       step_clk,
  input  logic       pd,
  input  logic [1:0] qsel,
  input  real        vin,
  output real        bp,
  output real        lp,
  output logic       ready
);

  real z1, z2;
  real awake_time;
  real r2, c_total;
  real a11, a12, a21, a22, b2;
  real m11, m12, m21, m22, det;
  real p1, p2, vin_last;

  function automatic real clip(input real value);
    if (value > Z_CLIP) return Z_CLIP;
    if (value < -Z_CLIP) return -Z_CLIP;
    return value;
  endfunction

  // R2 of the selected tap, with the switch and the source in series
  function automatic real tap_resistance(input logic [1:0] code);
    case (code)
      2'b00:   return R2_Q2 + R_SWITCH + R_SOURCE;
      2'b01:   return R2_Q5 + R_SWITCH + R_SOURCE;
      default: return R2_Q10 + R_SWITCH + R_SOURCE;
    endcase
  endfunction

  assign r2 = tap_resistance(qsel);

  // state equations, C dz1/dt = -Gm z2 - z1/Rz and
  // C dz2/dt = Gm z1 - z2/Rz + (vin - z2)/R2
  assign c_total = C + CZ;
  assign a11 = -1.0 / (RZ * c_total);
  assign a12 = -GM / c_total;
  assign a21 = GM / c_total;
  assign a22 = -(1.0 / RZ + 1.0 / r2) / c_total;
  assign b2  = 1.0 / (r2 * c_total);

  initial begin
    z1 = 0.0;
    z2 = 0.0;
    vin_last = 0.0;
    awake_time = 0.0;
    ready = 1'b0;
  end

  always @(posedge step_clk) begin
    if (pd) begin
      // clamps hold both z pairs at zero while the part is down
      z1 <= 0.0;
      z2 <= 0.0;
      awake_time <= 0.0;
      ready <= 1'b0;
    end else if (!ready) begin
      awake_time <= awake_time + T_STEP;
      ready <= (awake_time + T_STEP >= T_WAKE);
    end else begin
      // trapezoidal step: (I - hA/2) x' = (I + hA/2) x + h b (u + u')/2
      m11 = 1.0 - 0.5 * T_STEP * a11;
      m12 = -0.5 * T_STEP * a12;
      m21 = -0.5 * T_STEP * a21;
      m22 = 1.0 - 0.5 * T_STEP * a22;
      det = m11 * m22 - m12 * m21;
      p1 = z1 + 0.5 * T_STEP * (a11 * z1 + a12 * z2);
      p2 = z2 + 0.5 * T_STEP * (a21 * z1 + a22 * z2) + 0.5 * T_STEP * b2 * (vin_last + vin);
      z1 <= clip((m22 * p1 - m12 * p2) / det);
      z2 <= clip((m11 * p2 - m21 * p1) / det);
    end
    vin_last <= vin;
  end

  // followers; the lowpass pins take z1 crossed
  assign bp = BETA * z2;
  assign lp = -BETA * z1;

endmodule
