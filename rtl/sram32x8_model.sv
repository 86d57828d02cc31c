// sram32x8 timed real-number model

`timescale 1ns / 1ps

module sram32x8_model #(
    parameter real VDD_V          = 1.8,
    parameter real R_CELL_KOHM    = 30.0,
    parameter real C_BL_FF        = 13.0,
    parameter real C_BLBL_FF      = 0.9,
    parameter real C_SA_FF        = 15.0,
    parameter real T50_NS         = 0.60,
    parameter real T_SAE0_NS      = 0.50,
    parameter real T_SAE1_NS      = 0.56,
    parameter real T_SAE2_NS      = 0.62,
    parameter real T_SAE3_NS      = 0.68,
    parameter real T_SAE4_NS      = 0.74,
    parameter real T_SAE5_NS      = 0.80,
    parameter real T_SAE6_NS      = 0.86,
    parameter real T_SAE7_NS      = 0.92,
    parameter real OFFSET_MV      = 0.0,
    parameter real OFFSET_ONE_MV  = 60.0,
    parameter real OFFSET_ZERO_MV = -60.0,
    parameter real TAU_RESOLVE_NS = 0.05,
    parameter real T_OUT_NS       = 0.30
) (
    input  logic       clk,
    input  logic       ce,
    input  logic       we,
    input  logic [4:0] a,
    input  logic [7:0] d,
    input  logic [2:0] trim,
    input  logic       margin,
    output logic [7:0] q
);

  // Smallest net differential that the resolve time is taken at, to keep its log finite
  localparam real DV_FLOOR_MV = 0.1;

  logic [7:0] memory [0:31];

  real t_sae_ns [0:7];
  real t1_ns;
  real t2_ns;
  real vmax;

  // Last read, for benches
  real dv_signal_mv;
  real dv_usable_mv;
  real t_sae_read_ns;
  real t_q_ns [0:7];

  logic [7:0] stored;
  logic [7:0] bit_read;
  real threshold_mv;
  real signed_mv;

  // Coupling peak of Vn(t) = 1/2 (exp(-t/t2) - exp(-t/t1))
  function automatic real coupling_peak(input real tau1, input real tau2);
    real t_peak;
    if (tau2 <= tau1)
      return 0.0;
    t_peak = tau1 * tau2 / (tau2 - tau1) * $ln(tau2 / tau1);
    return 0.5 * ($exp(-t_peak / tau2) - $exp(-t_peak / tau1));
  endfunction

  // Signal of the discharging line, t from the clock edge
  function automatic real signal_mv(input real t_ns);
    if (t_ns <= T50_NS)
      return 0.0;
    return 1000.0 * VDD_V * (1.0 - $exp(-(t_ns - T50_NS) / t1_ns));
  endfunction

  // Regenerate from the net differential, then drive q
  function automatic real q_delay_ns(input real net_mv);
    real magnitude_mv;
    magnitude_mv = net_mv < 0.0 ? -net_mv : net_mv;
    if (magnitude_mv < DV_FLOOR_MV)
      magnitude_mv = DV_FLOOR_MV;
    return TAU_RESOLVE_NS * $ln(500.0 * VDD_V / magnitude_mv) + T_OUT_NS;
  endfunction

  initial begin
    t_sae_ns[0] = T_SAE0_NS;
    t_sae_ns[1] = T_SAE1_NS;
    t_sae_ns[2] = T_SAE2_NS;
    t_sae_ns[3] = T_SAE3_NS;
    t_sae_ns[4] = T_SAE4_NS;
    t_sae_ns[5] = T_SAE5_NS;
    t_sae_ns[6] = T_SAE6_NS;
    t_sae_ns[7] = T_SAE7_NS;

    // R is in kohm and C in fF, so R C is in ps
    t1_ns = R_CELL_KOHM * (C_BL_FF + C_SA_FF) / 1000.0;
    t2_ns = R_CELL_KOHM * (2.0 * C_BLBL_FF + C_BL_FF + C_SA_FF) / 1000.0;
    vmax  = coupling_peak(t1_ns, t2_ns);

    dv_signal_mv  = 0.0;
    dv_usable_mv  = 0.0;
    t_sae_read_ns = 0.0;
    q = 'x;
  end

  always @(posedge clk) begin
    if (ce === 1'b1 && we === 1'b1) begin
      // Write the word, or lose the array to an unknown address
      if (^a === 1'bx)
        for (int word = 0; word < 32; word++) memory[word] = 'x;
      else
        memory[a] = d;
    end else if (ce === 1'b1 && we === 1'b0 && ^{a, trim, margin} === 1'bx) begin
      q <= #(T_SAE7_NS) 'x;
    end else if (ce === 1'b1 && we === 1'b0) begin
      // Take the usable differential at sae, worst-case neighbours
      t_sae_read_ns = t_sae_ns[trim];
      dv_signal_mv  = signal_mv(t_sae_read_ns);
      dv_usable_mv  = dv_signal_mv - 1000.0 * vmax * VDD_V;
      stored        = memory[a];

      for (int i = 0; i < 8; i++) begin
        // Set the threshold, against the bit on d when margin is high
        if (margin)
          threshold_mv = d[i] ? OFFSET_ONE_MV : OFFSET_ZERO_MV;
        else
          threshold_mv = OFFSET_MV;

        // Sign the differential by the stored bit and resolve against the threshold
        if (stored[i] === 1'bx) begin
          bit_read[i] = 1'bx;
          t_q_ns[i]   = t_sae_read_ns + q_delay_ns(0.0);
        end else begin
          signed_mv   = stored[i] ? dv_usable_mv : -dv_usable_mv;
          bit_read[i] = signed_mv > threshold_mv;
          t_q_ns[i]   = t_sae_read_ns + q_delay_ns(signed_mv - threshold_mv);
        end
        q[i] <= #(t_q_ns[i]) bit_read[i];
      end
    end else if (ce !== 1'b0) begin
      for (int word = 0; word < 32; word++) memory[word] = 'x;
      q <= 'x;
    end
  end

endmodule
