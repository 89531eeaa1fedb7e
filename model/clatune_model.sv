// ============================================================================
// clatune_model.sv  Real-number model of the filter
// ============================================================================

`timescale 1ps / 1fs

// Ports are fixed: the generator's bench and the model benches use them.
// vin and vout are differential voltages in volts.
module clatune_model #(
  parameter real GM0      = 1.14e-3,   // S, per cell, differential
  parameter real C1       = 84e-12,    // F
  parameter real C2       = 192e-12,   // F
  parameter real A0       = 1000.0,    // op-amp DC gain
  parameter real LAG1     = 3.4e-9,    // s, A1 with its integrator load
  parameter real LAG2     = 3.4e-9,    // s, A2 with its integrator load
  parameter real RESIDUAL    = 0.02,   // fraction of the previous sample left on C_H
  parameter real SAMPLE_GAIN = 1.0,    // held value of A1's cells per volt of A1, kick left in
  parameter real LOSS        = 0.0,    // s of current lost at the start of each window
  parameter real START_LOSS  = 0.0,    // s more for a window that opens as the track ends
  parameter real LEAD1       = 0.0,    // s of ramp that A1 stands past its level at the sample
  parameter real LEAD2       = 0.0,    // s of ramp that A2 stands past its level at the sample
  parameter real GAIN_FEEDBACK     = 1.0,   // held value of the feedback cell per volt of A2
  parameter real RESIDUAL_FEEDBACK = 0.02,  // its previous sample
  parameter real GAIN_INPUT        = 1.0,   // held value of the input cell per volt of vin
  parameter real RESIDUAL_INPUT    = 0.02,  // its previous sample
  parameter int  SUBSTEPS    = 10      // per half cycle, a divisor of 781250
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       range,
  input  logic [3:0] code,
  input  real        vin,
  output real        vout,
  output logic       trk,
  output logic       on_d,
  output logic       on_f,
  output logic       on_c,
  output logic       cm1,
  output logic       cm2
);

  // --------------------------------------------------------------------------
  // Substeps
  // --------------------------------------------------------------------------

  localparam real HALF_CYCLE_PS = 1562.5;
  localparam real SUBSTEP_PS    = HALF_CYCLE_PS / SUBSTEPS;
  localparam real SUBSTEP       = SUBSTEP_PS * 1e-12;

  // tick rises in the middle of each substep, where the cells read trk and
  // the windows, and falls at its end, where the integrators step. No edge of
  // the generator can then race an update. The substeps run from time 0, so
  // the clock must switch on multiples of a half cycle, and half a substep
  // must be a whole number of femtoseconds or the two would drift apart.
  logic tick;

  initial begin
    tick = 1'b0;
    if (SUBSTEPS < 1 || 781250 % SUBSTEPS != 0)
      $fatal(1, "clatune_model: SUBSTEPS = %0d does not divide 781250", SUBSTEPS);
    forever begin
      #(SUBSTEP_PS / 2.0) tick = 1'b1;
      #(SUBSTEP_PS / 2.0) tick = 1'b0;
    end
  end

  always @(clk)
    if ($realtime != HALF_CYCLE_PS * $floor($realtime / HALF_CYCLE_PS))
      $fatal(1, "clatune_model: clk switched at %0.3f ps, off the half-cycle grid", $realtime);

  // --------------------------------------------------------------------------
  // Pulse generator
  // --------------------------------------------------------------------------

  pulsegen generator (
    .clk   (clk),
    .rst_n (rst_n),
    .range (range),
    .code  (code),
    .trk   (trk),
    .on_d  (on_d),
    .on_f  (on_f),
    .on_c  (on_c),
    .cm1   (cm1),
    .cm2   (cm2)
  );

  // --------------------------------------------------------------------------
  // Cells
  // --------------------------------------------------------------------------

  real v1_sample;
  real v2_sample;
  real i_input;
  real i_feedback;
  real i_damping;
  real i_coupling;

  // Each position takes the held value and previous sample that the frame
  // bench measures for it, the kick included.
  dtgm_model #(.GM0(GM0), .RESIDUAL(RESIDUAL_INPUT), .SAMPLE_GAIN(GAIN_INPUT), .LOSS(LOSS),
                .START_LOSS(START_LOSS), .STEP(SUBSTEP))
    gm1_input (.tick (tick), .trk (trk), .steer (on_f), .vin (vin),  .iout (i_input));

  dtgm_model #(.GM0(GM0), .RESIDUAL(RESIDUAL), .SAMPLE_GAIN(SAMPLE_GAIN), .LOSS(LOSS),
                .START_LOSS(START_LOSS), .STEP(SUBSTEP))
    gm2_coupling (.tick (tick), .trk (trk), .steer (on_c), .vin (v1_sample), .iout (i_coupling));

  dtgm_model #(.GM0(GM0), .RESIDUAL(RESIDUAL), .SAMPLE_GAIN(SAMPLE_GAIN), .LOSS(LOSS),
                .START_LOSS(START_LOSS), .STEP(SUBSTEP))
    gm3_damping (.tick (tick), .trk (trk), .steer (on_d), .vin (v1_sample), .iout (i_damping));

  dtgm_model #(.GM0(GM0), .RESIDUAL(RESIDUAL_FEEDBACK), .SAMPLE_GAIN(GAIN_FEEDBACK), .LOSS(LOSS),
                .START_LOSS(START_LOSS), .STEP(SUBSTEP))
    gm4_feedback (.tick (tick), .trk (trk), .steer (on_f), .vin (v2_sample), .iout (i_feedback));

  // --------------------------------------------------------------------------
  // Integrators
  // --------------------------------------------------------------------------

  // The differential outputs of the feedback and damping cells are crossed
  // at A1, which gives the DC gain of +1.
  real i_first;

  assign i_first = i_input - i_feedback - i_damping;

  // The cells take each integrator's level and lead. A1's lagged output is
  // read nowhere, and A2's is the output that the step fits read.
  integ_model #(.CAP(C1), .A0(A0), .LAG(LAG1), .LEAD(LEAD1), .STEP(SUBSTEP)) a1 (
    /* verilator lint_off PINCONNECTEMPTY */
    .tick (tick), .trk (trk), .iin (i_first),    .vout (),     .vsample (v1_sample)
    /* verilator lint_on PINCONNECTEMPTY */
  );

  integ_model #(.CAP(C2), .A0(A0), .LAG(LAG2), .LEAD(LEAD2), .STEP(SUBSTEP)) a2 (
    .tick (tick), .trk (trk), .iin (i_coupling), .vout (vout), .vsample (v2_sample)
  );

endmodule
