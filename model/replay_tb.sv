// -----------------------------------------------------------------------------
// replay_tb.sv    Replays the transistor ramp's inputs through the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module replay_tb;

  // ---------------------------------------------------------------------------
  // Model parameters, set by iverilog -P
  // ---------------------------------------------------------------------------

  parameter real TCLK_NS       = 100.0;
  parameter real VREF          = 0.8;
  parameter real CAP_RATIO     = 1.0;
  parameter real CAP_PARASITIC = 0.215;
  parameter real GAIN_MID      = 6644.0;
  parameter real DROOP_1       = 0.0;
  parameter real DROOP_2       = 0.1347;
  parameter real DROOP_3       = 0.0;
  parameter real DROOP_4       = 0.154;
  parameter real DROOP_5       = 0.0;
  parameter real DROOP_6       = -0.1617;
  parameter real DROOP_7       = 0.0;
  parameter real DROOP_8       = 0.2108;
  parameter real TAU_NS        = 1.81;
  parameter real SLEW_V_PER_NS = 0.105;
  parameter real DELAY_NS      = 0.19;
  parameter real THR_HI        = 0.19546;
  parameter real THR_LO        = -0.19546;

  localparam real HIGH_NS = TCLK_NS / 2.0 - 1.0;

  logic   phi1 = 1'b0;
  logic   phi2 = 1'b0;
  logic   pd   = 1'b0;
  real    vin  = 0.0;
  real    vres;
  logic   dp, dn;

  stage_model #(
    .VREF(VREF), .CAP_RATIO(CAP_RATIO), .CAP_PARASITIC(CAP_PARASITIC),
    .GAIN_MID(GAIN_MID), .DROOP_1(DROOP_1), .DROOP_2(DROOP_2), .DROOP_3(DROOP_3),
    .DROOP_4(DROOP_4), .DROOP_5(DROOP_5), .DROOP_6(DROOP_6), .DROOP_7(DROOP_7),
    .DROOP_8(DROOP_8), .TAU_NS(TAU_NS), .SLEW_V_PER_NS(SLEW_V_PER_NS),
    .DELAY_NS(DELAY_NS), .THR_HI(THR_HI), .THR_LO(THR_LO)
  ) dut (
    .phi1(phi1), .phi2(phi2), .pd(pd), .vin(vin), .vres(vres), .dp(dp), .dn(dn)
  );

  // ---------------------------------------------------------------------------
  // One period a line: input level and the code to amplify with
  // ---------------------------------------------------------------------------

  string  input_path, output_path;
  integer input_file, output_file, fields, index, forced_code, own_code;
  real    level;

  initial begin
    if (!$value$plusargs("inputs=%s", input_path) || !$value$plusargs("outputs=%s", output_path))
      $fatal(1, "replay_tb: +inputs= and +outputs= are required");
    input_file = $fopen(input_path, "r");
    if (input_file == 0)
      $fatal(1, "replay_tb: cannot open %s", input_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0)
      $fatal(1, "replay_tb: cannot open %s", output_path);

    index = 0;
    fields = $fscanf(input_file, "%f %d\n", level, forced_code);
    while (fields == 2) begin
      vin  = level;
      phi1 = 1'b1;
      #(HIGH_NS) phi1 = 1'b0;
      #0.1 own_code = dp ? 1 : dn ? -1 : 0;

      // The residue is compared at the transistors' code, so the model's own
      // decision is overridden once it has been read, unless +own_code is given.
      if (!$test$plusargs("own_code"))
        force dut.code = forced_code;
      #0.9 phi2 = 1'b1;
      #(HIGH_NS) phi2 = 1'b0;
      #0.1 $fdisplay(output_file, "%0d %.9f %0d %0d %.12e", index, level, own_code, forced_code, vres);
      release dut.code;
      #0.9 index = index + 1;
      fields = $fscanf(input_file, "%f %d\n", level, forced_code);
    end

    if (fields != -1)
      $fatal(1, "replay_tb: unreadable line %0d in %s", index + 1, input_path);
    $fclose(output_file);
    $finish;
  end

endmodule
