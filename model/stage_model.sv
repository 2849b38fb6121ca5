// -----------------------------------------------------------------------------
// stage_model.sv    Behavioural model of the 1.5-bit stage
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module stage_model #(
  parameter real VREF          = 0.8,       // differential reference, V
  parameter real CAP_RATIO     = 1.0,       // Cs/Cf
  parameter real CAP_PARASITIC = 0.215,     // top-plate parasitic over Cf
  parameter real GAIN_MID      = 6644.0,    // open-loop gain at zero output
  parameter real DROOP_1       = 0.0,       // gain droop against output, 1/V
  parameter real DROOP_2       = 0.1347,    // 1/V^2
  parameter real DROOP_3       = 0.0,       // 1/V^3
  parameter real DROOP_4       = 0.154,     // 1/V^4
  parameter real DROOP_5       = 0.0,       // 1/V^5
  parameter real DROOP_6       = -0.1617,   // 1/V^6
  parameter real DROOP_7       = 0.0,       // 1/V^7
  parameter real DROOP_8       = 0.2108,    // 1/V^8
  parameter real TAU_NS        = 1.81,      // closed-loop settling time constant
  parameter real SLEW_V_PER_NS = 0.105,     // differential output slew limit
  parameter real DELAY_NS      = 0.19,      // settling start after the phi2 rise
  parameter real THR_HI        = 0.19546,   // comparator thresholds, V differential
  parameter real THR_LO        = -0.19546
) (
  input  logic phi1,   // sampling phase, decision on its fall
  input  logic phi2,   // amplify phase, residue held at its fall
  input  logic pd,     // power-down, high
  input  real  vin,    // differential input, V
  output real  vres,   // differential residue, V
  output logic dp,     // D = +1
  output logic dn      // D = -1
);

  // ---------------------------------------------------------------------------
  // Feedback network
  // ---------------------------------------------------------------------------

  localparam real BETA = 1.0 / (1.0 + CAP_RATIO + CAP_PARASITIC);

  // ---------------------------------------------------------------------------
  // Open-loop gain against output level
  // ---------------------------------------------------------------------------
  // The large-signal gain is A(v) = GAIN_MID / (1 + DROOP_1 v + ... + DROOP_8 v^8),
  // so the OTA needs v / A(v) across its inputs to hold an output v.

  function automatic real droop(input real v);
    return v * (DROOP_1 + v * (DROOP_2 + v * (DROOP_3 + v * (DROOP_4 + v * (DROOP_5
           + v * (DROOP_6 + v * (DROOP_7 + v * DROOP_8)))))));
  endfunction

  function automatic real droop_slope(input real v);
    return v * (2.0 * DROOP_1 + v * (3.0 * DROOP_2 + v * (4.0 * DROOP_3 + v * (5.0 * DROOP_4
           + v * (6.0 * DROOP_5 + v * (7.0 * DROOP_6 + v * (8.0 * DROOP_7 + v * 9.0 * DROOP_8)))))));
  endfunction

  function automatic real ota_input(input real v);
    return v * (1.0 + droop(v)) / GAIN_MID;
  endfunction

  function automatic real ota_input_slope(input real v);
    return (1.0 + droop_slope(v)) / GAIN_MID;
  endfunction

  // ---------------------------------------------------------------------------
  // Closed-loop residue
  // ---------------------------------------------------------------------------

  function automatic real ideal_residue(input real sample, input integer decision);
    return (1.0 + CAP_RATIO) * sample - CAP_RATIO * decision * VREF;
  endfunction

  // Charge balance at the top plates: v + ota_input(v) / BETA = ideal
  function automatic real static_residue(input real ideal);
    real v;
    v = ideal;
    repeat (6)
      v = v - (v + ota_input(v) / BETA - ideal) / (1.0 + ota_input_slope(v) / BETA);
    return v;
  endfunction

  // Output after the given time in p2, starting from the shorted outputs of p1.
  // A step larger than SLEW_V_PER_NS * TAU_NS slews until the rest settles
  // linearly.
  function automatic real settled_residue(input real target, input real elapsed_ns);
    real t, direction, linear_span, slew_time;
    t           = elapsed_ns - DELAY_NS;
    direction   = (target < 0.0) ? -1.0 : 1.0;
    linear_span = SLEW_V_PER_NS * TAU_NS;
    if (t <= 0.0)
      return 0.0;
    if (direction * target <= linear_span)
      return target * (1.0 - $exp(-t / TAU_NS));
    slew_time = (direction * target - linear_span) / SLEW_V_PER_NS;
    if (t < slew_time)
      return direction * SLEW_V_PER_NS * t;
    return target - direction * linear_span * $exp(-(t - slew_time) / TAU_NS);
  endfunction

  // ---------------------------------------------------------------------------
  // Phases
  // ---------------------------------------------------------------------------

  real    sample        = 0.0;
  integer code          = 0;
  real    amplify_start = 0.0;
  logic   sampled       = 1'b1;

  initial vres = 0.0;

  assign dp = !pd && (code == 1);
  assign dn = !pd && (code == -1);

  // ---------------------------------------------------------------------------
  // Power-down
  // ---------------------------------------------------------------------------
  // In power-down the stage holds its sampling state with the OTA outputs
  // shorted, so the next stage takes a zero residue and dp = dn = 0. The model
  // resumes at the first fall of phi1 after pd falls, as if the stage were
  // already settled. The wake-up transient of the bias nets and the CMFB is
  // not modelled.

  always @(posedge pd)
    sampled = 1'b0;

  // sample and decide
  always @(negedge phi1) begin
    if (pd) begin
      code    = 0;
      sampled = 1'b0;
    end else begin
      sample  = vin;
      code    = (vin > THR_HI) ? 1 : (vin < THR_LO) ? -1 : 0;
      sampled = 1'b1;
    end
  end

  // amplify and hold
  always @(posedge phi2)
    amplify_start = $realtime;

  always @(negedge phi2) begin
    if (pd || !sampled)
      vres = 0.0;
    else
      vres = settled_residue(static_residue(ideal_residue(sample, code)), $realtime - amplify_start);
  end

endmodule
