// ============================================================================
// pulsegen.sv  Track, steer and CMFB pulses of the Gm cells
// ============================================================================

module pulsegen (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       range,
  input  logic [3:0] code,
  output logic       trk,
  output logic       on_d,
  output logic       on_f,
  output logic       on_c,
  output logic       cm1,
  output logic       cm2
);

  import pulsegen_table::*;

  // --------------------------------------------------------------------------
  // Constants
  // --------------------------------------------------------------------------

  localparam logic [6:0] LAST_HIGH = 7'd15;
  localparam logic [6:0] LAST_LOW  = 7'd127;
  localparam logic [6:0] CM1_FIRST = 7'd1;
  localparam logic [6:0] CM2_FIRST = 7'd7;
  localparam logic [3:0] WIDTH_MIN = 4'd2;
  localparam logic [4:0] HALF_MIN  = 5'd2;
  localparam logic [4:0] HALF_MAX  = 5'd30;

  // Table entries are held to 2 .. 30 half cycles. One half cycle cannot be
  // made from the two flops below without running into the track cycle, and
  // more than 30 does not fit in a high-range frame.
  function automatic logic [4:0] limited(input logic [4:0] half);
    if (half < HALF_MIN) return HALF_MIN;
    if (half > HALF_MAX) return HALF_MAX;
    return half;
  endfunction

  // rising-edge part: whole cycles 1 .. half/2 before the track cycle
  function automatic logic steered(input logic [6:0] to_track, input logic [3:0] cycles);
    return (to_track != 7'd0) && (to_track <= {3'd0, cycles});
  endfunction

  // cycle whose falling edge opens an odd window
  function automatic logic leading(input logic [6:0] to_track, input logic [4:0] half);
    return half[0] && (to_track == {3'd0, half[4:1]} + 7'd1);
  endfunction

  // --------------------------------------------------------------------------
  // Reset synchronizer
  // --------------------------------------------------------------------------

  // rst_n clears every flop at once through this pair, but its release is
  // retimed by two flops to avoid a recovery race. The first frame therefore
  // starts (cycle 0) at the third rising edge of clk after rst_n rises.
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // --------------------------------------------------------------------------
  // Frame counter
  // --------------------------------------------------------------------------

  // Reset leaves the counter in the last cycle of an empty frame, so the first
  // active edge starts cycle 0.
  logic [6:0] cycle;
  logic       frame_end;
  logic       low_range;
  logic [3:0] width;

  logic       range_next;
  logic [3:0] width_next;
  logic [6:0] cycle_next;
  logic [6:0] last_next;
  logic [6:0] to_track_next;

  assign range_next    = frame_end ? range : low_range;
  assign width_next    = !frame_end ? width : (code < WIDTH_MIN) ? WIDTH_MIN : code;
  assign cycle_next    = frame_end ? 7'd0 : cycle + 7'd1;
  assign last_next     = range_next ? LAST_LOW : LAST_HIGH;
  assign to_track_next = last_next - cycle_next;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cycle     <= LAST_HIGH;
      frame_end <= 1'b1;
      low_range <= 1'b0;
      width     <= WIDTH_MIN;
    end else begin
      cycle     <= cycle_next;
      frame_end <= (to_track_next == 7'd0);
      low_range <= range_next;
      width     <= width_next;
    end

  // --------------------------------------------------------------------------
  // Track and CMFB pulses
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trk <= 1'b0;
      cm1 <= 1'b0;
      cm2 <= 1'b0;
    end else begin
      trk <= (to_track_next == 7'd0);
      cm1 <= (cycle_next == CM1_FIRST) || (cycle_next == CM1_FIRST + 7'd1);
      cm2 <= (cycle_next == CM2_FIRST) || (cycle_next == CM2_FIRST + 7'd1);
    end

  // --------------------------------------------------------------------------
  // Steering windows
  // --------------------------------------------------------------------------

  // On the frame start edge the widths come from the code pins, so a window
  // that opens in cycle 0 already has the new code.
  logic [4:0] half_d_next;
  logic [4:0] half_c_next;
  logic       on_d_whole;
  logic       on_c_whole;
  logic       on_d_arm;
  logic       on_c_arm;

  assign half_d_next = limited(DAMPING_HALF(width_next));
  assign half_c_next = limited(COUPLING_HALF(width_next));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      on_d_whole <= 1'b0;
      on_f       <= 1'b0;
      on_c_whole <= 1'b0;
      on_d_arm   <= 1'b0;
      on_c_arm   <= 1'b0;
    end else begin
      on_d_whole <= steered(to_track_next, half_d_next[4:1]);
      on_f       <= steered(to_track_next, width_next);
      on_c_whole <= steered(to_track_next, half_c_next[4:1]);
      on_d_arm   <= leading(to_track_next, half_d_next);
      on_c_arm   <= leading(to_track_next, half_c_next);
    end

  // --------------------------------------------------------------------------
  // Leading half cycles
  // --------------------------------------------------------------------------

  // An odd width opens at the falling edge one half cycle ahead of the whole
  // cycles. The arm flops are decoded a full cycle ahead, so this stage only
  // retimes them. Each lead flop stays high for a whole cycle and overlaps the
  // rising-edge flop by half a cycle, so the OR below cannot glitch. on_d and
  // on_c are the only outputs that are not driven by a flop alone.
  logic on_d_lead;
  logic on_c_lead;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      on_d_lead <= 1'b0;
      on_c_lead <= 1'b0;
    end else begin
      on_d_lead <= on_d_arm;
      on_c_lead <= on_c_arm;
    end

  assign on_d = on_d_whole | on_d_lead;
  assign on_c = on_c_whole | on_c_lead;

endmodule
