// ============================================================================
// todiv_latch_rn.sv          Real-number model of one dynamic latch
// ============================================================================
`timescale 1ps / 1fs

// ----------------------------------------------------------------------------
// Latch: one pole relaxing toward a steered, saturating target
// ----------------------------------------------------------------------------
// The target saturates at the settled swing of the read current's share and
// is shaped by tanh with the small-signal gain of that share. Gain and swing
// follow the share by the powers that the latch bench gives between the
// whole tail and half of it. The load conductance moves linearly with the
// share, from its value with no tail, where the time constant is tau_s, to
// conductance_ratio times that with the whole tail. The exponential step is
// exact for a target held over the step, so the step may reach tau.
module todiv_latch_rn (
  input  logic tick,
  input  real  step_s,
  input  real  tau_s,
  input  real  gain,
  input  real  swing_v,
  input  real  exponent,
  input  real  swing_exponent,
  input  real  conductance_ratio,
  input  real  share,
  input  real  noise_v,
  input  real  vin,
  output real  vout
);
  real target;
  real slope;
  real level;
  real tau;

  always_comb begin
    if (share > 0.0) begin
      slope  = gain * (share ** exponent);
      level  = swing_v * (share ** swing_exponent);
      target = level * $tanh(slope * vin / level) + noise_v;
      tau    = tau_s / (1.0 + (conductance_ratio - 1.0) * share);
    end else begin
      slope  = 0.0;
      level  = 0.0;
      target = noise_v;
      tau    = tau_s;
    end
  end

  initial vout = 0.0;

  always @(posedge tick)
    vout <= target + (vout - target) * $exp(-step_s / tau);
endmodule
