// ============================================================================
// pulsegen_cosim.sv  Vector wrapper for ngspice d_cosim
// ============================================================================

// The d_cosim shim maps element 0 of each port vector in the SPICE instance
// to the most significant bit, so the instance lists the inputs as
// clk rst_n range code3..code0 and the outputs in the order below.
module pulsegen_cosim (
  input  logic [6:0] controls,
  output logic [5:0] pulses
);

  pulsegen core (
    .clk   (controls[6]),
    .rst_n (controls[5]),
    .range (controls[4]),
    .code  (controls[3:0]),
    .trk   (pulses[5]),
    .on_d  (pulses[4]),
    .on_f  (pulses[3]),
    .on_c  (pulses[2]),
    .cm1   (pulses[1]),
    .cm2   (pulses[0])
  );

endmodule
