// ============================================================================
// pulsegen_reset_tb.sv  Reset of the generator from power-up
// ============================================================================

// One generator per lane, so that every lane starts from the unknown state.
module reset_lane #(
  parameter int SCENARIO = 0
) (
  output int   samples,
  output int   bad,
  output logic done
);

  timeunit 1ns;
  timeprecision 100fs;

  import pulsegen_reference::*;

  localparam int STOPPED_LOW  = 0;
  localparam int STOPPED_HIGH = 1;
  localparam int RUNNING      = 2;
  localparam int RUNT         = 3;
  localparam int SHOWN        = 5;
  localparam int NO_DROP      = 0;
  localparam int DROP_HIGH    = 1;
  localparam int DROP_LOW     = 2;

  // --------------------------------------------------------------------------
  // Generator
  // --------------------------------------------------------------------------

  logic       clk;
  logic       rst_n;
  logic       range = 1'b0;
  logic [3:0] code  = 4'd8;
  logic [5:0] pulses;

  pulsegen generator (
    .clk   (clk),
    .rst_n (rst_n),
    .range (range),
    .code  (code),
    .trk   (pulses[TRK]),
    .on_d  (pulses[ON_D]),
    .on_f  (pulses[ON_F]),
    .on_c  (pulses[ON_C]),
    .cm1   (pulses[CM1]),
    .cm2   (pulses[CM2])
  );

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  frame_state_t state    = '0;
  logic         counting = 1'b0;

  function automatic string lane_name();
    case (SCENARIO)
      STOPPED_LOW:  return "clock stopped low";
      STOPPED_HIGH: return "clock stopped high";
      RUNNING:      return "clock running";
      default:      return "reset shorter than a cycle";
    endcase
  endfunction

  // Nothing is judged before the first assertion, because the outputs of a
  // generator that has never been reset are unknown.
  task automatic check(input int second);
    logic [5:0] want;
    if (counting) begin
      want = expected(state, rst_n, second);
      samples++;
      for (int index = 5; index >= 0; index--)
        if (pulses[index] !== want[index]) begin
          bad++;
          if (bad <= SHOWN)
            $display("bad sample at %0.4f ns (%s): %s expected %b, seen %b", $realtime,
                     lane_name(), output_name(index), want[index], pulses[index]);
        end
    end
  endtask

  task automatic assert_reset();
    rst_n    = 1'b0;
    state    = cleared();
    counting = 1'b1;
  endtask

  // samples every 0.5 ns with the clock held
  task automatic hold(input real duration, input int second);
    repeat (int'(duration / 0.5)) begin
      #0.5 check(second);
    end
  endtask

  // --------------------------------------------------------------------------
  // Clock
  // --------------------------------------------------------------------------

  task automatic rise(input int drop);
    #0.425 clk = 1'b1;
    if (rst_n === 1'b1) state = after_edge(state, range, code);
    #0.4 if (drop == DROP_HIGH) assert_reset();
    #0.4 check(0);
  endtask

  task automatic fall(input int drop);
    #0.7625 clk = 1'b0;
    #0.4 if (drop == DROP_LOW) assert_reset();
    #0.4 check(1);
    #0.3375;
  endtask

  task automatic step(input int drop = NO_DROP);
    rise(drop == DROP_HIGH ? DROP_HIGH : NO_DROP);
    fall(drop == DROP_LOW ? DROP_LOW : NO_DROP);
  endtask

  task automatic run(input int count);
    repeat (count) step();
  endtask

  // Steps until the last edge started cycle `position` of a frame in the
  // range now applied.
  function automatic logic reached(input int position);
    return state.framing && state.low_range == range && int'(state.position) == position;
  endfunction

  task automatic run_until(input int position);
    int count;
    count = 0;
    do begin
      step();
      count++;
    end while (!reached(position) && count < 3 * LOW_FRAME);
    if (!reached(position)) begin
      bad++;
      $display("bad sequence (%s): frame cycle %0d never came", lane_name(), position);
    end
  endtask

  // --------------------------------------------------------------------------
  // Scenarios
  // --------------------------------------------------------------------------

  initial begin
    samples = 0;
    bad     = 0;
    done    = 1'b0;

    case (SCENARIO)

      // no clock edge during the assertion or after it
      STOPPED_LOW: begin
        clk = 1'b0;
        #5 assert_reset();
        hold(20.0, 1);
        rst_n = 1'b1;
        hold(10.0, 1);
        run(FIRST_EDGE - 1 + 2 * HIGH_FRAME);

        // again in a known low-range frame, stopped inside the windows
        range = 1'b1;
        run_until(LOW_FRAME - 6);
        hold(5.0, 1);
        assert_reset();
        hold(20.0, 1);
        rst_n = 1'b1;
        hold(10.0, 1);
        run(FIRST_EDGE - 1 + LOW_FRAME);
      end

      STOPPED_HIGH: begin
        clk = 1'b1;
        #5 assert_reset();
        hold(20.0, 0);
        fall(NO_DROP);
        run(2);
        rst_n = 1'b1;
        run(FIRST_EDGE - 1 + 2 * HIGH_FRAME);

        // stopped high in the track cycle of a high frame
        run_until(HIGH_FRAME - 2);
        rise(NO_DROP);
        hold(5.0, 0);
        assert_reset();
        hold(20.0, 0);
        rst_n = 1'b1;
        hold(10.0, 0);
        fall(NO_DROP);
        run(FIRST_EDGE - 1 + HIGH_FRAME);
      end

      // unknown state clocked before the assertion
      RUNNING: begin
        clk = 1'b0;
        run(2);
        rst_n = 1'b1;
        run(3);
        step(DROP_HIGH);
        run(3);
        rst_n = 1'b1;
        run(FIRST_EDGE - 1 + 2 * HIGH_FRAME);

        // mid frame in the low range
        range = 1'b1;
        run_until(LOW_FRAME / 2);
        step(DROP_LOW);
        run(2);
        rst_n = 1'b1;
        run(FIRST_EDGE - 1 + LOW_FRAME);
      end

      default: begin
        clk   = 1'b0;
        rst_n = 1'b1;
        run(4);
        rise(NO_DROP);
        #0.2 assert_reset();
        #0.1 check(0);
        #0.1 rst_n = 1'b1;
        #0.1 check(0);
        fall(NO_DROP);
        run(FIRST_EDGE - 1 + 2 * HIGH_FRAME);
      end

    endcase

    done = 1'b1;
  end

endmodule


module pulsegen_reset_tb;

  timeunit 1ns;
  timeprecision 100fs;

  localparam int LANES = 4;

  int   samples [LANES];
  int   bad     [LANES];
  logic done    [LANES];

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    reset_lane #(.SCENARIO(lane)) bench (
      .samples (samples[lane]),
      .bad     (bad[lane]),
      .done    (done[lane])
    );
  end

  initial begin
    int total;
    int judged;
    wait (done[0] === 1'b1 && done[1] === 1'b1 && done[2] === 1'b1 && done[3] === 1'b1);
    total  = 0;
    judged = 0;
    for (int lane = 0; lane < LANES; lane++) begin
      $display("lane %0d: %0d samples, %0d bad", lane, samples[lane], bad[lane]);
      total  += bad[lane];
      judged += samples[lane];
    end
    $display("checked %0d samples of 6 outputs in %0d lanes after reset", judged, LANES);
    $display("x_after_reset = %0d", total);
    if (total > 0) $fatal(1, "the generator is not clean after reset");
    $finish;
  end

endmodule
