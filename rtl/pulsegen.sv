// ============================================================================
// pulsegen.sv  Track and steer pulses of the sampled Gm cells
// ============================================================================

module pulsegen (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       range,
  input  logic [3:0] code,
  output logic       trk_d,
  output logic       on_d,
  output logic       trk_f,
  output logic       on_f,
  output logic       trk_c,
  output logic       on_c,
  output logic       cm1,
  output logic       cm2
);

  // --------------------------------------------------------------------------
  // Schedule in cycles of the frame
  // --------------------------------------------------------------------------

  localparam logic [6:0] LAST_HIGH   = 7'd15;
  localparam logic [6:0] LAST_LOW    = 7'd127;
  localparam logic [6:0] TRACK_F     = 7'd4;
  localparam logic [6:0] TRACK_C     = 7'd11;
  localparam logic [6:0] START_F     = 7'd5;
  localparam logic [6:0] START_C     = 7'd12;
  localparam logic [6:0] CM1_FIRST   = 7'd1;
  localparam logic [6:0] CM2_FIRST   = 7'd7;
  localparam logic [3:0] WIDTH_MIN   = 4'd2;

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

  // frame_end marks the last cycle of a frame, so the next edge starts cycle 0.
  // It is set in reset, so the first edge after the internal release starts a
  // frame.
  logic [6:0] cycle;
  logic       frame_end;
  logic       low_range;
  logic [3:0] width;

  logic [6:0] cycle_next;
  logic [6:0] cycle_last;
  logic [3:0] width_in;

  assign cycle_next = frame_end ? 7'd0 : cycle + 7'd1;
  assign cycle_last = low_range ? LAST_LOW : LAST_HIGH;
  assign width_in   = (code < WIDTH_MIN) ? WIDTH_MIN : code;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cycle     <= 7'd0;
      frame_end <= 1'b1;
      low_range <= 1'b0;
      width     <= WIDTH_MIN;
    end else begin
      cycle     <= cycle_next;
      frame_end <= (cycle_next == cycle_last);
      if (frame_end) begin
        low_range <= range;
        width     <= width_in;
      end
    end

  // --------------------------------------------------------------------------
  // Track and CMFB pulses
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trk_d <= 1'b0;
      trk_f <= 1'b0;
      trk_c <= 1'b0;
      cm1   <= 1'b0;
      cm2   <= 1'b0;
    end else begin
      trk_d <= (cycle_next == cycle_last);
      trk_f <= (cycle_next == TRACK_F);
      trk_c <= (cycle_next == TRACK_C);
      cm1   <= (cycle_next == CM1_FIRST) || (cycle_next == CM1_FIRST + 7'd1);
      cm2   <= (cycle_next == CM2_FIRST) || (cycle_next == CM2_FIRST + 7'd1);
    end

  // --------------------------------------------------------------------------
  // Steering windows
  // --------------------------------------------------------------------------

  // Each window counts down its own width, loaded when it opens, so a window
  // that runs into the next frame keeps the width of the frame that opened
  // it. Window D opens on the frame start edge itself and takes the code pins
  // directly, as width is loaded on the same edge.
  logic [3:0] left_d;
  logic [3:0] left_f;
  logic [3:0] left_c;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      on_d   <= 1'b0;
      on_f   <= 1'b0;
      on_c   <= 1'b0;
      left_d <= 4'd0;
      left_f <= 4'd0;
      left_c <= 4'd0;
    end else begin
      if (frame_end) begin
        on_d   <= 1'b1;
        left_d <= width_in - 4'd1;
      end else begin
        on_d   <= (left_d != 4'd0);
        left_d <= (left_d != 4'd0) ? left_d - 4'd1 : 4'd0;
      end

      if (cycle_next == START_F) begin
        on_f   <= 1'b1;
        left_f <= width - 4'd1;
      end else begin
        on_f   <= (left_f != 4'd0);
        left_f <= (left_f != 4'd0) ? left_f - 4'd1 : 4'd0;
      end

      if (cycle_next == START_C) begin
        on_c   <= 1'b1;
        left_c <= width - 4'd1;
      end else begin
        on_c   <= (left_c != 4'd0);
        left_c <= (left_c != 4'd0) ? left_c - 4'd1 : 4'd0;
      end
    end

endmodule
