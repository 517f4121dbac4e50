// ============================================================================
// todiv_model_tb.sv          Stimulus and recorder for the ring model
// ============================================================================
`timescale 1ps / 1fs

// tick is the model's time step, toggled by the C++ harness. The latches
// step on its rising edge and the stimulus moves on its falling edge.
module todiv_model_tb (
  input logic tick
);

  // --------------------------------------------------------------------------
  // Run settings, all from plusargs
  // --------------------------------------------------------------------------
  real   fin_hz, clock_amp_v, tin_s, tpd_s, tstop_s, step_s;
  real   tau_s, gain, swing_v, exponent, swing_exponent, conductance_ratio, steer_v, bias_tau_s;
  real   noise_rms_v, noise_step_s, record_from_s, record_step_s;
  int    seed;
  string out_path;

  // --------------------------------------------------------------------------
  // Ring
  // --------------------------------------------------------------------------
  real  clock_v, bias, vi, vq;
  real  noise_v [4];

  todiv_model ring (.tick, .step_s, .tau_s, .gain, .swing_v, .exponent, .swing_exponent,
                    .conductance_ratio, .steer_v, .clock_v, .bias,
                    .noise1_v(noise_v[0]), .noise2_v(noise_v[1]),
                    .noise3_v(noise_v[2]), .noise4_v(noise_v[3]),
                    .vi, .vq);

  // --------------------------------------------------------------------------
  // Seeded Gaussian source
  // --------------------------------------------------------------------------
  // xorshift64 with a Box-Muller pair, so that a seed gives the same
  // perturbation under any simulator
  longint unsigned state;

  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------
  function automatic real required(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("todiv_model_tb: +%s=VALUE is missing", name);
      $fatal(1);
    end
    return value;
  endfunction

  int  fd;
  real time_s, next_noise_s, next_record_s;

  initial begin
    fin_hz         = required("fin_hz");
    clock_amp_v    = required("clock_amp_v");
    tin_s          = required("tin_s");
    tpd_s          = required("tpd_s");
    tstop_s        = required("tstop_s");
    step_s         = required("step_s");
    tau_s          = required("tau_s");
    gain           = required("gain");
    swing_v        = required("swing_v");
    exponent       = required("exponent");
    swing_exponent = required("swing_exponent");
    conductance_ratio = required("conductance_ratio");
    steer_v        = required("steer_v");
    bias_tau_s     = required("bias_tau_s");
    noise_rms_v    = required("noise_rms_v");
    noise_step_s   = required("noise_step_s");
    record_from_s  = required("record_from_s");
    record_step_s  = required("record_step_s");
    if (!$value$plusargs("seed=%d", seed)) begin
      $display("todiv_model_tb: +seed=N is missing");
      $fatal(1);
    end
    if (!$value$plusargs("out=%s", out_path)) begin
      $display("todiv_model_tb: +out=PATH is missing");
      $fatal(1);
    end
    if (step_s <= 0.0 || tau_s <= 0.0 || swing_v <= 0.0 || steer_v <= 0.0 ||
        conductance_ratio <= 0.0 || bias_tau_s <= 0.0 || noise_step_s <= 0.0 || tstop_s <= tin_s) begin
      $display("todiv_model_tb: a step, time constant, swing or run length is not positive");
      $fatal(1);
    end

    state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    fd = $fopen(out_path, "w");
    if (fd == 0) begin
      $display("todiv_model_tb: cannot write %s", out_path);
      $fatal(1);
    end
    $fwrite(fd, "time vin vi vq\n");

    time_s        = 0.0;
    next_noise_s  = 0.0;
    next_record_s = record_from_s;
    clock_v       = 0.0;
    bias          = 0.0;
    foreach (noise_v[k]) noise_v[k] = 0.0;
  end

  // --------------------------------------------------------------------------
  // Time step
  // --------------------------------------------------------------------------
  always @(negedge tick) begin
    real vin;
    if (time_s >= tstop_s) begin
      $fclose(fd);
      $finish;
    end
    vin     = (time_s < tin_s) ? 0.0 : $sin(6.283185307179586 * fin_hz * (time_s - tin_s));
    clock_v <= clock_amp_v * vin;
    bias    <= (time_s < tpd_s) ? 0.0 : 1.0 - $exp(-(time_s - tpd_s) / bias_tau_s);
    if (time_s >= next_noise_s) begin
      foreach (noise_v[k]) noise_v[k] <= noise_rms_v * gaussian();
      next_noise_s <= next_noise_s + noise_step_s;
    end
    if (time_s >= next_record_s) begin
      $fwrite(fd, "%.6e %.6e %.6e %.6e\n", time_s, vin, vi, vq);
      next_record_s <= next_record_s + record_step_s;
    end
    time_s <= time_s + step_s;
  end
endmodule
