// ============================================================================
// dtgm_model.sv  Sampled transconductor cell, real-number model
// ============================================================================

`timescale 1ps / 1fs

module dtgm_model #(
  parameter real GM0      = 1.14e-3,   // S, differential
  parameter real RESIDUAL = 0.02,      // fraction of the previous sample left on C_H
  parameter real KICK     = 0.0        // fraction of vin lost at the sample
) (
  input  logic tick,
  input  logic trk,
  input  logic steer,
  input  real  vin,
  output real  iout
);

  real  held;
  logic tracking;
  logic steering;

  initial begin
    held     = 0.0;
    tracking = 1'b0;
    steering = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Track, hold and steer
  // --------------------------------------------------------------------------

  // tick rises in the middle of each substep, where trk and steer are
  // settled. trk only falls on a substep boundary, and vin has not moved
  // since that boundary, so the sample taken here is the one at the edge.
  always @(posedge tick) begin
    if (tracking && !trk)
      held <= (1.0 - RESIDUAL) * (1.0 - KICK) * vin + RESIDUAL * held;
    tracking <= trk;
    steering <= steer;
  end

  assign iout = steering ? GM0 * held : 0.0;

endmodule
