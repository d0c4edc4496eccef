// Stand-in for the real-number model with the control outputs as its inputs,
// used by the control testbench until model/misquad.sv takes that port list

module misquad_model #(
  parameter real GM       = 38.8e-6,
  parameter real C        = 6.5e-12,
  parameter real R2_Q2    = 51.6e3,
  parameter real R2_Q5    = 129.0e3,
  parameter real R2_Q10   = 258.0e3,
  parameter real R_SOURCE = 1.0e3,
  parameter real BETA     = 0.79,
  parameter real T_BIAS   = 0.4e-6,
  parameter real T_STEP   = 1.0e-9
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
  output logic bias_good
);

  real z1, z2, r2, bias_time;

  // The tap nearest z2 wins when more than one is closed, because it shorts
  // the rest of the string.
  assign r2 = sel_q2 === 1'b1 ? R2_Q2 + R_SOURCE
            : sel_q5 === 1'b1 ? R2_Q5 + R_SOURCE
            : sel_q10 === 1'b1 ? R2_Q10 + R_SOURCE
            : 0.0;

  initial begin
    z1 = 0.0;
    z2 = 0.0;
    bias_time = 0.0;
    bias_good = 1'b0;
  end

  // Symplectic Euler, which keeps the lossless loop from growing or decaying
  // on its own.
  always @(posedge step_clk) begin
    if (en !== 1'b1) begin
      bias_time = 0.0;
      bias_good <= 1'b0;
    end else if (!bias_good) begin
      bias_time = bias_time + T_STEP;
      bias_good <= (bias_time >= T_BIAS - 0.5 * T_STEP);
    end

    if (en !== 1'b1 || clamp !== 1'b0) begin
      z1 = 0.0;
      z2 = 0.0;
    end else begin
      z1 = z1 - T_STEP * GM * z2 / C;
      z2 = z2 + T_STEP * (GM * z1 + (r2 > 0.0 ? (vin - z2) / r2 : 0.0)) / C;
    end
  end

  assign bp = BETA * z2;
  assign lp = -BETA * z1;

endmodule
