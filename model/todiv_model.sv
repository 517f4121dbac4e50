// ============================================================================
// todiv_model.sv          Real-number model of the four-latch ring
// ============================================================================
`timescale 1ps / 1fs

// Latches 1 and 3 read on the clock's positive half, 2 and 4 on the
// negative, and the ring's inversion is on the link from latch 4 to latch 1.
module todiv_model (
  input  logic tick,
  input  real  step_s,
  input  real  tau_s,
  input  real  gain,
  input  real  swing_v,
  input  real  exponent,
  input  real  swing_exponent,
  input  real  conductance_ratio,
  input  real  steer_v,
  input  real  clock_v,
  input  real  bias,
  input  real  noise1_v,
  input  real  noise2_v,
  input  real  noise3_v,
  input  real  noise4_v,
  output real  vi,
  output real  vq
);
  // atanh(0.8): steer_v steers 90 % of the tail into one latch
  localparam real STEER90 = 1.0986122886681098;

  real share;
  real v1, v2, v3, v4;
  real ring_in;

  always_comb begin
    share   = 0.5 * (1.0 + $tanh(STEER90 * clock_v / steer_v));
    ring_in = -v4;
  end

  todiv_latch_rn latch1 (.tick, .step_s, .tau_s, .gain, .swing_v, .exponent, .swing_exponent,
                         .conductance_ratio,
                         .share(bias * share),         .noise_v(noise1_v),
                         .vin(ring_in), .vout(v1));
  todiv_latch_rn latch2 (.tick, .step_s, .tau_s, .gain, .swing_v, .exponent, .swing_exponent,
                         .conductance_ratio,
                         .share(bias * (1.0 - share)), .noise_v(noise2_v),
                         .vin(v1), .vout(v2));
  todiv_latch_rn latch3 (.tick, .step_s, .tau_s, .gain, .swing_v, .exponent, .swing_exponent,
                         .conductance_ratio,
                         .share(bias * share),         .noise_v(noise3_v),
                         .vin(v2), .vout(v3));
  todiv_latch_rn latch4 (.tick, .step_s, .tau_s, .gain, .swing_v, .exponent, .swing_exponent,
                         .conductance_ratio,
                         .share(bias * (1.0 - share)), .noise_v(noise4_v),
                         .vin(v3), .vout(v4));

  assign vi = v1;
  assign vq = v3;
endmodule
