// ============================================================================
// integ_model.sv  Op-amp integrator with DC gain, lag and sample lead
// ============================================================================

`timescale 1ps / 1fs

module integ_model #(
  parameter real CAP  = 84e-12,       // F
  parameter real A0   = 1000.0,       // op-amp DC gain
  parameter real LAG  = 3.4e-9,       // s
  parameter real LEAD = 0.0,          // s of ramp that the output stands past its level at the sample
  parameter real STEP = 156.25e-12    // s, one substep
) (
  input  logic tick,
  input  logic trk,
  input  real  iin,
  output real  vout,
  output real  vsample
);

  localparam real GAIN  = A0 / (1.0 + A0);
  localparam real DECAY = (LAG > 0.0) ? $exp(-STEP / LAG) : 0.0;

  real level;         // charge over CAP
  real level_next;
  real lagged;
  real ramp;          // slope of GAIN * level during the substep
  real last_ramp;     // slope of the last substep before the track cycle

  initial begin
    level     = 0.0;
    lagged    = 0.0;
    last_ramp = 0.0;
  end

  assign ramp       = GAIN * iin / CAP;
  assign level_next = level + iin * STEP / CAP;

  // --------------------------------------------------------------------------
  // Charge and lagged output
  // --------------------------------------------------------------------------

  // tick falls at the end of each substep, and iin has been steady since its
  // middle. The output follows the ramp of GAIN * level through a first-order
  // lag, which is solved exactly over the substep.
  always @(negedge tick) begin
    level  <= level_next;
    lagged <= GAIN * level_next - ramp * LAG + (lagged - GAIN * level + ramp * LAG) * DECAY;
    if (!trk)
      last_ramp <= ramp;
  end

  // --------------------------------------------------------------------------
  // Output seen by the sampling cells
  // --------------------------------------------------------------------------

  // Every window ends where the track cycle starts, so the ramp of the last
  // substep before it is the one whose end makes the output jump.
  assign vout    = lagged;
  assign vsample = GAIN * level + LEAD * last_ramp;

endmodule
