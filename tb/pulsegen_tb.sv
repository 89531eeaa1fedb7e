// ============================================================================
// pulsegen_tb.sv  Self-checking bench of the generator in the model
// ============================================================================

module pulsegen_tb;

  timeunit 1ns;
  timeprecision 100fs;

  import pulsegen_reference::*;

  // --------------------------------------------------------------------------
  // Bench settings
  // --------------------------------------------------------------------------

  localparam int          SHOWN        = 10;
  localparam int          REACH_LIMIT  = 300;
  localparam int          SEED         = 20261220;
  localparam int unsigned RANDOM_STEPS = 8000;
  localparam int          NO_DROP      = 0;
  localparam int          DROP_HIGH    = 1;
  localparam int          DROP_LOW     = 2;

  // --------------------------------------------------------------------------
  // Model with the generator
  // --------------------------------------------------------------------------

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       range = 1'b0;
  logic [3:0] code  = 4'd8;
  real        vout;
  logic [5:0] pulses;

  clatune_model model (
    .clk   (clk),
    .rst_n (rst_n),
    .range (range),
    .code  (code),
    .vin   (0.0),
    .vout  (vout),
    .trk   (pulses[TRK]),
    .on_d  (pulses[ON_D]),
    .on_f  (pulses[ON_F]),
    .on_c  (pulses[ON_C]),
    .cm1   (pulses[CM1]),
    .cm2   (pulses[CM2])
  );

  // --------------------------------------------------------------------------
  // Reference and tallies
  // --------------------------------------------------------------------------

  frame_state_t state = '0;

  int    failures      = 0;
  int    frames        = 0;
  int    cycles        = 0;
  int    cases         = 0;
  int    case_failures = 0;
  int    case_frames   = 0;
  int    case_cycles   = 0;
  string case_name     = "";
  int    frame_high [6];

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = 0;
    case_frames   = 0;
    case_cycles   = 0;
    cases++;
  endtask

  task automatic end_case();
    $display("case %s: %0d cycles, %0d frames, %0d failures", case_name, case_cycles,
             case_frames, case_failures);
  endtask

  task automatic fail(input string message);
    failures++;
    case_failures++;
    if (failures <= SHOWN) $display("mismatch at %0.4f ns (%s): %s", $realtime, case_name, message);
  endtask

  // --------------------------------------------------------------------------
  // Clock period
  // --------------------------------------------------------------------------

  task automatic assert_reset();
    rst_n = 1'b0;
    state = cleared();
  endtask

  task automatic check(input int second);
    logic [5:0] want;
    want = expected(state, rst_n, second);
    for (int index = 5; index >= 0; index--) begin
      if (pulses[index] !== want[index])
        fail($sformatf("%s expected %b, seen %b", output_name(index), want[index], pulses[index]));
      if (pulses[index] === 1'b1) frame_high[index]++;
    end
  endtask

  // One period of 3.125 ns from the input update point of the last one:
  // rising edge, optional reset drop, sample, falling edge, optional reset
  // drop, sample, and back to the update point 0.425 ns before the next edge.
  // The model steps its integrators on a fixed grid from time zero, so every
  // clock edge must fall on a multiple of 1.5625 ns.
  task automatic step(input int drop = NO_DROP);
    #0.425 clk = 1'b1;
    cycles++;
    case_cycles++;
    if (rst_n) begin
      state = after_edge(state, range, code);
      if (starts_frame(state)) begin
        frames++;
        case_frames++;
        foreach (frame_high[index]) frame_high[index] = 0;
      end
    end

    #0.4 if (drop == DROP_HIGH) assert_reset();
    #0.4 check(0);
    #0.7625 clk = 1'b0;
    #0.4 if (drop == DROP_LOW) assert_reset();
    #0.4 check(1);
    #0.3375;
  endtask

  task automatic run(input int count);
    repeat (count) step();
  endtask

  // --------------------------------------------------------------------------
  // Frame positions
  // --------------------------------------------------------------------------

  // Steps until the next rising edge is the one that starts cycle `position`
  // of a frame, so an input set afterwards is first sampled there.
  function automatic int next_position();
    if (!state.framing) return -1;
    if (int'(state.position) == frame_length(state.low_range) - 1) return 0;
    return int'(state.position) + 1;
  endfunction

  task automatic run_until(input int position);
    int count;
    count = 0;
    while (next_position() != position) begin
      if (count == REACH_LIMIT) begin
        fail($sformatf("frame cycle %0d never came", position));
        return;
      end
      step();
      count++;
    end
  endtask

  // first cycle in which the window of `index` is high in a frame
  function automatic int opening_cycle(input int index, input int length, input logic [3:0] value);
    logic [5:0] bits;
    for (int half = 0; half < 2 * length; half++) begin
      bits = frame_outputs(length, value, half);
      if (bits[index]) return half / 2;
    end
    return 0;
  endfunction

  function automatic string range_name(input logic low_range);
    string name;
    name = low_range ? "low" : "high";
    return name;
  endfunction

  task automatic release_reset();
    rst_n = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  task automatic power_up();
    begin_case("reset from time zero");
    rst_n = 1'b0;
    range = 1'b0;
    code  = 4'd8;
    run(4);
    release_reset();
    run(FIRST_EDGE - 1 + 3 * HIGH_FRAME);
    end_case();
  endtask

  task automatic every_code(input logic low_range);
    int counts [3][6];
    begin_case({"every code, ", range_name(low_range), " range"});
    for (int value = 0; value < 16; value++) begin
      run_until(0);
      range = low_range;
      code  = 4'(value);
      run(2 * frame_length(low_range));
      if (value < 3)
        for (int index = 0; index < 6; index++) counts[value][index] = frame_high[index];
    end

    // codes 0 and 1 against code 2, from the outputs alone
    for (int value = 0; value < 2; value++)
      for (int index = 0; index < 6; index++)
        if (counts[value][index] != counts[2][index])
          fail($sformatf("%s at code %0d is high for %0d half cycles, at code 2 for %0d",
                         output_name(index), value, counts[value][index], counts[2][index]));
    if (counts[2][ON_F] != 4)
      fail($sformatf("on_f at code 2 is high for %0d half cycles", counts[2][ON_F]));
    end_case();
  endtask

  task automatic code_change(input logic low_range);
    int length;
    length = frame_length(low_range);
    begin_case({"code change, ", range_name(low_range), " range"});
    run_until(0);
    range = low_range;
    code  = 4'd15;
    run(length);

    // at the frame start
    run_until(0);
    code = 4'd2;
    run(length);
    run_until(0);
    code = 4'd15;
    run(length);

    // one edge after it
    run_until(1);
    code = 4'd3;
    run(length);

    // in the track cycle
    run_until(length - 1);
    code = 4'd14;
    run(length);

    // inside the windows
    run_until(length - 3);
    code = 4'd2;
    run(length);
    run_until(opening_cycle(ON_C, length, 4'd2) + 1);
    code = 4'd12;
    run(length);

    // a new code at every edge of a frame
    run_until(0);
    for (int cycle = 0; cycle < length; cycle++) begin
      code = (cycle % 2 == 0) ? 4'd4 : 4'd9;
      step();
    end

    // a code present at the frame start edge alone
    run_until(0);
    code = 4'd6;
    step();
    code = 4'd11;
    run(2 * length);
    end_case();
  endtask

  task automatic range_change();
    begin_case("range change");
    run_until(0);
    range = 1'b0;
    code  = 4'd15;
    run(HIGH_FRAME);

    // at the frame start
    run_until(0);
    range = 1'b1;
    run(LOW_FRAME);

    // one edge after it
    run_until(1);
    range = 1'b0;
    run(LOW_FRAME);

    // in the track cycle of a high frame, then of a low frame
    run_until(HIGH_FRAME - 1);
    range = 1'b1;
    run(HIGH_FRAME);
    run_until(LOW_FRAME - 1);
    range = 1'b0;
    run(2 * HIGH_FRAME);

    // inside the windows of a high frame, then of a low frame
    run_until(HIGH_FRAME - 3);
    range = 1'b1;
    run(HIGH_FRAME);
    run_until(LOW_FRAME - 3);
    range = 1'b0;
    run(HIGH_FRAME);

    // with the code at the same edge
    run_until(0);
    range = 1'b1;
    code  = 4'd5;
    run(LOW_FRAME);
    run_until(0);
    range = 1'b0;
    code  = 4'd13;
    run(2 * HIGH_FRAME);
    end_case();
  endtask

  task automatic reset_in_frame();
    begin_case("reset inside a frame");

    // high range, inside the windows and after an odd window opens
    run_until(0);
    range = 1'b0;
    code  = 4'd15;
    run(HIGH_FRAME);
    run_until(HIGH_FRAME - 4);
    step(DROP_HIGH);
    run(4);
    release_reset();
    run(FIRST_EDGE - 1 + 2 * HIGH_FRAME);
    run_until(0);
    code = 4'd12;
    run(HIGH_FRAME);
    run_until(opening_cycle(ON_C, HIGH_FRAME, 4'd12));
    step(DROP_LOW);
    step();
    release_reset();
    run(FIRST_EDGE - 1 + 2 * HIGH_FRAME);

    // low range, mid frame and inside the windows
    run_until(0);
    range = 1'b1;
    code  = 4'd8;
    run(LOW_FRAME);
    run_until(LOW_FRAME / 2);
    step(DROP_HIGH);
    run(2);
    release_reset();
    run(FIRST_EDGE - 1 + 2 * LOW_FRAME);
    run_until(opening_cycle(ON_D, LOW_FRAME, 4'd8) + 2);
    step(DROP_LOW);
    release_reset();
    run(FIRST_EDGE - 1 + LOW_FRAME);

    // a pulse shorter than a cycle, then a release cut short
    run_until(20);
    step(DROP_HIGH);
    release_reset();
    run(FIRST_EDGE - 1 + LOW_FRAME);
    range = 1'b0;
    run_until(5);
    step(DROP_LOW);
    release_reset();
    step();
    assert_reset();
    step();
    release_reset();
    run(FIRST_EDGE - 1 + 2 * HIGH_FRAME);
    end_case();
  endtask

  // xorshift32, so the sequence is the same in every simulator
  int unsigned random_state = SEED;

  function automatic int unsigned draw(input int unsigned limit);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state % limit;
  endfunction

  task automatic random_sequence();
    int held_low;
    begin_case($sformatf("random, seed %0d", SEED));
    held_low = 0;
    for (int unsigned count = 0; count < RANDOM_STEPS; count++) begin
      if (draw(1000) < 80) code = 4'(draw(16));
      if (draw(1000) < 10) range = !range;
      if (held_low > 0) begin
        held_low--;
        if (held_low == 0) release_reset();
        step();
      end else if (draw(1000) < 4) begin
        held_low = 1 + int'(draw(6));
        step(draw(2) == 0 ? DROP_HIGH : DROP_LOW);
      end else begin
        step();
      end
    end
    release_reset();
    run(FIRST_EDGE - 1 + LOW_FRAME);
    end_case();
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  // first rising edge at 3.125 ns
  initial begin
    #2.7;
    power_up();
    every_code(1'b0);
    every_code(1'b1);
    code_change(1'b0);
    code_change(1'b1);
    range_change();
    reset_in_frame();
    random_sequence();

    $display("checked %0d frames, %0d cycles and %0d half cycles of 6 outputs in %0d cases",
             frames, cycles, 2 * cycles, cases);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "the generator differs from its schedule");
    $finish;
  end

endmodule
