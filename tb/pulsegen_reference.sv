// ============================================================================
// pulsegen_reference.sv  Expected frame schedule of the pulse generator
// ============================================================================

package pulsegen_reference;

  import pulsegen_table::*;

  // --------------------------------------------------------------------------
  // Schedule constants
  // --------------------------------------------------------------------------

  localparam int HIGH_FRAME = 16;
  localparam int LOW_FRAME  = 128;
  localparam int FIRST_EDGE = 3;
  localparam int WIDTH_MIN  = 2;
  localparam int HALF_MIN   = 2;
  localparam int HALF_MAX   = 30;
  localparam int CM1_CYCLE  = 1;
  localparam int CM2_CYCLE  = 7;
  localparam int CM_CYCLES  = 2;

  // bit positions in the {trk, on_d, on_f, on_c, cm1, cm2} vector
  localparam int TRK  = 5;
  localparam int ON_D = 4;
  localparam int ON_F = 3;
  localparam int ON_C = 2;
  localparam int CM1  = 1;
  localparam int CM2  = 0;

  // --------------------------------------------------------------------------
  // Frame tracking
  // --------------------------------------------------------------------------

  // position is the cycle of the frame that the last rising edge started
  typedef struct packed {
    logic [1:0] released;
    logic       framing;
    logic [6:0] position;
    logic       low_range;
    logic [3:0] code;
  } frame_state_t;

  function automatic string output_name(input int index);
    case (index)
      TRK:     return "trk";
      ON_D:    return "on_d";
      ON_F:    return "on_f";
      ON_C:    return "on_c";
      CM1:     return "cm1";
      default: return "cm2";
    endcase
  endfunction

  function automatic int frame_length(input logic low_range);
    return low_range ? LOW_FRAME : HIGH_FRAME;
  endfunction

  function automatic frame_state_t cleared();
    frame_state_t state;
    state = '0;
    return state;
  endfunction

  // Called for every rising edge that samples rst_n high.
  function automatic frame_state_t after_edge(input frame_state_t state, input logic low_range,
                                              input logic [3:0] code);
    frame_state_t next;
    logic         starts;
    next = state;
    if (state.released < 2'(FIRST_EDGE)) next.released = state.released + 2'd1;
    if (state.framing)
      starts = (int'(state.position) == frame_length(state.low_range) - 1);
    else
      starts = (int'(next.released) == FIRST_EDGE);
    if (starts) begin
      next.framing   = 1'b1;
      next.position  = 7'd0;
      next.low_range = low_range;
      next.code      = code;
    end else if (state.framing) begin
      next.position = state.position + 7'd1;
    end
    return next;
  endfunction

  function automatic logic starts_frame(input frame_state_t state);
    return state.framing && state.position == 7'd0;
  endfunction

  // --------------------------------------------------------------------------
  // Expected outputs
  // --------------------------------------------------------------------------

  function automatic int held(input int half);
    if (half < HALF_MIN) return HALF_MIN;
    if (half > HALF_MAX) return HALF_MAX;
    return half;
  endfunction

  // A window of h half cycles fills the h half cycles just before the track
  // cycle, which starts at half cycle 2 (N - 1) of the frame.
  function automatic logic in_window(input int half, input int track, input int width);
    return half >= track - width && half < track;
  endfunction

  function automatic logic in_cycles(input int half, input int first, input int count);
    return half >= 2 * first && half < 2 * (first + count);
  endfunction

  // half counts half cycles from the rising edge that started the frame
  function automatic logic [5:0] frame_outputs(input int length, input logic [3:0] code,
                                               input int half);
    int         track;
    int         width;
    logic [5:0] bits;
    track      = 2 * (length - 1);
    width      = (int'(code) < WIDTH_MIN) ? WIDTH_MIN : int'(code);
    bits[TRK]  = half >= track && half < 2 * length;
    bits[ON_D] = in_window(half, track, held(int'(DAMPING_HALF(4'(width)))));
    bits[ON_F] = in_window(half, track, 2 * width);
    bits[ON_C] = in_window(half, track, held(int'(COUPLING_HALF(4'(width)))));
    bits[CM1]  = in_cycles(half, CM1_CYCLE, CM_CYCLES);
    bits[CM2]  = in_cycles(half, CM2_CYCLE, CM_CYCLES);
    return bits;
  endfunction

  // second is 0 while clk is high after the edge, 1 after the falling edge
  function automatic logic [5:0] expected(input frame_state_t state, input logic reset_n,
                                          input int second);
    if (!reset_n || !state.framing) return 6'b000000;
    return frame_outputs(frame_length(state.low_range), state.code,
                         2 * int'(state.position) + second);
  endfunction

endpackage
