// ============================================================================
// dtgm_model.sv  Sampled transconductor cell, real-number model
// ============================================================================

`timescale 1ps / 1fs

module dtgm_model #(
  parameter real GM0         = 1.14e-3,    // S, differential
  parameter real RESIDUAL    = 0.02,       // fraction of the previous sample left on C_H
  parameter real SAMPLE_GAIN = 1.0,        // held value per volt of vin at a steady level
  parameter real LOSS        = 0.0,        // s of current lost at the start of each window
  parameter real START_LOSS  = 0.0,        // s more for a window that opens as the track ends
  parameter real STEP        = 156.25e-12  // s, one substep
) (
  input  logic tick,
  input  logic trk,
  input  logic steer,
  input  real  vin,
  output real  iout
);

  real  held;
  real  steered_for;   // s since the window opened, at the start of the substep
  real  lost;          // charge time lost by the open window
  real  share;         // part of this substep past the loss
  logic tracking;
  logic steering;

  initial begin
    held        = 0.0;
    steered_for = 0.0;
    lost        = LOSS;
    tracking    = 1'b0;
    steering    = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Track, hold and steer
  // --------------------------------------------------------------------------

  // tick rises in the middle of each substep, where trk and steer are
  // settled. trk only falls on a substep boundary, and vin has not moved
  // since that boundary, so the sample taken here is the one at the edge.
  always @(posedge tick) begin
    if (tracking && !trk)
      held <= (1.0 - RESIDUAL) * SAMPLE_GAIN * vin + RESIDUAL * held;
    tracking    <= trk;
    steering    <= steer;
    steered_for <= (steering && steer) ? steered_for + STEP : 0.0;
    if (steer && !steering)
      lost <= (tracking && !trk) ? LOSS + START_LOSS : LOSS;
  end

  // The charge of LOSS is taken from the first substeps of a window, so a
  // loss shorter than a substep only scales the first one. A negative loss
  // adds its charge to the first substep.
  always_comb begin
    share = (steered_for + STEP - lost) / STEP;
    if (share < 0.0) share = 0.0;
    if (share > 1.0 && steered_for > 0.0) share = 1.0;
  end

  assign iout = steering ? share * GM0 * held : 0.0;

endmodule
