// ============================================================================
// model_tb.sv  Step and stepped-sine testbench of the model
// ============================================================================

`timescale 1ps / 1fs

module model_tb #(
  parameter real GM0         = 1.14e-3,
  parameter real C1          = 84e-12,
  parameter real C2          = 192e-12,
  parameter real A0          = 1000.0,
  parameter real LAG1        = 3.4e-9,
  parameter real LAG2        = 3.4e-9,
  parameter real RESIDUAL    = 0.02,
  parameter real SAMPLE_GAIN = 1.0,
  parameter real LOSS        = 0.0,
  parameter real START_LOSS  = 0.0,
  parameter real LEAD1       = 0.0,
  parameter real LEAD2       = 0.0,
  parameter real GAIN_FEEDBACK     = 1.0,
  parameter real RESIDUAL_FEEDBACK = 0.02,
  parameter real GAIN_INPUT        = 1.0,
  parameter real RESIDUAL_INPUT    = 0.02,
  parameter int  SUBSTEPS    = 10
);

  localparam real HALF_CYCLE_PS = 1562.5;
  localparam real SUBSTEP_PS    = HALF_CYCLE_PS / SUBSTEPS;
  localparam real SUBSTEP       = SUBSTEP_PS * 1e-12;
  localparam real RELEASE_PS    = 10050.0;
  localparam real STEP_TIME     = 216.30e-9;
  localparam real TRK_HIGH      = 1.2;
  localparam real TWO_PI        = 6.283185307179586;
  localparam real COHERENCE     = 1e-6;
  localparam int  STDOUT        = 32'h8000_0001;

  logic       clk;
  logic       rst_n;
  logic       range;
  logic [3:0] code;
  real        vin;
  real        vout;
  logic       trk;
  logic [4:0] unused_pulses;   // on_d, on_f, on_c, cm1, cm2

  clatune_model #(
    .GM0         (GM0),
    .C1          (C1),
    .C2          (C2),
    .A0          (A0),
    .LAG1        (LAG1),
    .LAG2        (LAG2),
    .RESIDUAL    (RESIDUAL),
    .SAMPLE_GAIN (SAMPLE_GAIN),
    .LOSS        (LOSS),
    .START_LOSS  (START_LOSS),
    .LEAD1       (LEAD1),
    .LEAD2       (LEAD2),
    .GAIN_FEEDBACK     (GAIN_FEEDBACK),
    .RESIDUAL_FEEDBACK (RESIDUAL_FEEDBACK),
    .GAIN_INPUT        (GAIN_INPUT),
    .RESIDUAL_INPUT    (RESIDUAL_INPUT),
    .SUBSTEPS    (SUBSTEPS)
  ) dut (
    .clk   (clk),
    .rst_n (rst_n),
    .range (range),
    .code  (code),
    .vin   (vin),
    .vout  (vout),
    .trk   (trk),
    .on_d  (unused_pulses[4]),
    .on_f  (unused_pulses[3]),
    .on_c  (unused_pulses[2]),
    .cm1   (unused_pulses[1]),
    .cm2   (unused_pulses[0])
  );

  // --------------------------------------------------------------------------
  // Clock and reset
  // --------------------------------------------------------------------------

  // Rising edges at every multiple of 3.125 ns, so that a step at 216.30 ns
  // falls in the track cycle that ends at 218.75 ns, as in the transistor
  // benches.
  initial begin
    clk = 1'b1;
    forever #(HALF_CYCLE_PS) clk = ~clk;
  end

  initial begin
    rst_n = 1'b0;
    #(RELEASE_PS) rst_n = 1'b1;
  end

  // --------------------------------------------------------------------------
  // Run settings
  // --------------------------------------------------------------------------

  string  stimulus;
  string  record_path;
  string  points_path;
  string  response_path;
  string  reading;
  logic   stepping;
  logic   frame_reading;
  int     range_value;
  int     code_value;
  real    amplitude;
  real    step_time;
  real    stop_time;
  int     record;
  int     response;

  // stepped-sine points
  real    frequencies [$];
  longint settles [$];
  longint windows [$];

  task automatic read_points(input string path);
    int    file;
    int    line;
    int    fields;
    string text;
    string unused_word;
    real   frequency;
    int    settle_frames;
    int    window_frames;
    real   periods;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model_tb: cannot open %s", path);
    line = 0;
    while ($fgets(text, file) != 0) begin
      line += 1;
      if ($sscanf(text, "%s", unused_word) != 1)
        continue;
      fields = $sscanf(text, "%f %d %d", frequency, settle_frames, window_frames);
      if (fields != 3 || frequency <= 0.0 || settle_frames < 0 || window_frames < 1
          || $sscanf(text, "%f %d %d %s", frequency, settle_frames, window_frames, unused_word) == 4)
        $fatal(1, "model_tb: %s line %0d is not 'frequency settle_frames window_frames'", path, line);

      // The window must hold whole periods of the input and whole frames, so
      // that the images around the frame rate fall on other bins of the DFT.
      periods = frequency * window_frames * frame_length();
      if (periods < 0.5 || periods - $floor(periods + 0.5) > COHERENCE * periods
          || $floor(periods + 0.5) - periods > COHERENCE * periods)
        $fatal(1, "model_tb: %s line %0d: %0d frames hold %f periods of %g Hz, not a whole number",
               path, line, window_frames, periods, frequency);
      frequencies.push_back(frequency);
      settles.push_back(longint'(settle_frames) * substeps_per_frame());
      windows.push_back(longint'(window_frames) * substeps_per_frame());
    end
    $fclose(file);
    if (frequencies.size() == 0)
      $fatal(1, "model_tb: %s holds no points", path);
  endtask

  function automatic longint substeps_per_frame();
    return longint'(range ? 128 : 16) * 2 * SUBSTEPS;
  endfunction

  function automatic real frame_length();
    return (range ? 128.0 : 16.0) * 2.0 * HALF_CYCLE_PS * 1e-12;
  endfunction

  task automatic configure();
    $display("model_tb: GM0 %g S, C1 %g F, C2 %g F, A0 %g, LAG1 %g s, LAG2 %g s, LEAD1 %g s, LEAD2 %g s, %s %g %g %g %g %g %g, LOSS %g s, START_LOSS %g s, %0d %s",
             GM0, C1, C2, A0, LAG1, LAG2, LEAD1, LEAD2, "gains and residuals (A1, feedback, input)",
             SAMPLE_GAIN, RESIDUAL, GAIN_FEEDBACK, RESIDUAL_FEEDBACK, GAIN_INPUT, RESIDUAL_INPUT,
             LOSS, START_LOSS, SUBSTEPS, "substeps a half cycle");
    if (!$value$plusargs("stimulus=%s", stimulus))
      $fatal(1, "model_tb: +stimulus=step or +stimulus=sine is required");
    if (!$value$plusargs("range=%d", range_value))
      range_value = 0;
    if (!$value$plusargs("code=%d", code_value))
      $fatal(1, "model_tb: +code=N is required");
    if (range_value < 0 || range_value > 1 || code_value < 0 || code_value > 15)
      $fatal(1, "model_tb: +range=%0d +code=%0d, range takes 0 or 1 and code 0 to 15",
             range_value, code_value);
    range = range_value[0];
    code  = code_value[3:0];

    stepping      = (stimulus == "step");
    frame_reading = 1'b0;
    if (stepping) begin
      if (!$value$plusargs("amplitude=%f", amplitude))
        amplitude = 0.2;
      if (!$value$plusargs("step_time=%f", step_time))
        step_time = STEP_TIME;
      if (!$value$plusargs("stop=%f", stop_time))
        $fatal(1, "model_tb: +stop=SECONDS is required for a step");
      if (!$value$plusargs("record=%s", record_path))
        $fatal(1, "model_tb: +record=PATH is required for a step");
      record = $fopen(record_path, "w");
      if (record == 0)
        $fatal(1, "model_tb: cannot write %s", record_path);
      $fwrite(record, " time  vout  vin  trk\n");
    end else if (stimulus == "sine") begin
      if (!$value$plusargs("amplitude=%f", amplitude))
        amplitude = 0.1;
      if (!$value$plusargs("points=%s", points_path))
        $fatal(1, "model_tb: +points=PATH is required for a sine sweep");
      if (!$value$plusargs("reading=%s", reading))
        reading = "frame";
      if (reading != "frame" && reading != "substep")
        $fatal(1, "model_tb: +reading=%s, frame or substep expected", reading);
      frame_reading = (reading == "frame");
      read_points(points_path);
      if ($value$plusargs("response=%s", response_path)) begin
        response = $fopen(response_path, "w");
        if (response == 0)
          $fatal(1, "model_tb: cannot write %s", response_path);
      end else begin
        response = STDOUT;
      end
      $fwrite(response, "frequency,gain,phase\n");
    end else begin
      $fatal(1, "model_tb: +stimulus=%s, step or sine expected", stimulus);
    end
  endtask

  // --------------------------------------------------------------------------
  // Substeps
  // --------------------------------------------------------------------------

  // The loop runs in step with the substeps of the model. vin moves on a
  // boundary, and vout and trk are read in the middle of the next substep,
  // where the model has settled. Each row carries the time of its boundary.
  longint substep;
  logic   trk_before;
  real    time_now;

  // running sine point
  int     point;
  longint start;
  real    omega;
  real    vout_real;
  real    vout_imag;
  real    vin_real;
  real    vin_imag;

  initial begin
    configure();
    substep    = 0;
    trk_before = 1'b0;
    point      = 0;
    start      = 0;
    vin        = 0.0;
    clear_sums();
    if (!stepping)
      omega = TWO_PI * frequencies[0];

    forever begin
      #(SUBSTEP_PS / 2.0);
      time_now = substep * SUBSTEP;
      if (stepping)
        write_row();
      else
        accumulate();
      trk_before = trk;

      #(SUBSTEP_PS / 2.0);
      substep += 1;
      time_now = substep * SUBSTEP;
      if (stepping)
        vin = (time_now > step_time) ? amplitude : 0.0;
      else
        drive_sine();
    end
  end

  function automatic void clear_sums();
    vout_real = 0.0;
    vout_imag = 0.0;
    vin_real  = 0.0;
    vin_imag  = 0.0;
  endfunction

  // --------------------------------------------------------------------------
  // Step record
  // --------------------------------------------------------------------------

  // trk is written at its mid level on the boundary where it switches, so
  // that its crossing lies exactly on the edge.
  function automatic void write_row();
    real trk_level;
    trk_level = TRK_HIGH * ((trk_before ? 0.5 : 0.0) + (trk ? 0.5 : 0.0));
    $fwrite(record, "%.9e %.9e %.9e %.9e\n", time_now, vout, vin, trk_level);
    if (time_now >= stop_time) begin
      $fclose(record);
      $finish;
    end
  endfunction

  // --------------------------------------------------------------------------
  // Stepped sine
  // --------------------------------------------------------------------------

  // The frame reading takes vout once a frame, on the rising edge of trk,
  // as the step fits do. The substep reading also takes the ramps inside the
  // frame, so its response carries their hold shape, which differs between
  // the ranges.
  function automatic void accumulate();
    longint offset;
    real    phase;
    offset = substep - start;
    if (offset < settles[point])
      return;
    if (frame_reading && !(trk && !trk_before))
      return;
    phase      = omega * (offset * SUBSTEP);
    vout_real += vout * $cos(phase);
    vout_imag -= vout * $sin(phase);
    vin_real  += vin * $cos(phase);
    vin_imag  -= vin * $sin(phase);
  endfunction

  function automatic void drive_sine();
    real ratio_real;
    real ratio_imag;
    real vin_power;

    // point done
    if (substep - start == settles[point] + windows[point]) begin
      vin_power  = vin_real * vin_real + vin_imag * vin_imag;
      ratio_real = (vout_real * vin_real + vout_imag * vin_imag) / vin_power;
      ratio_imag = (vout_imag * vin_real - vout_real * vin_imag) / vin_power;
      $fwrite(response, "%.9e,%.9e,%.6f\n", frequencies[point],
              $sqrt(ratio_real * ratio_real + ratio_imag * ratio_imag),
              $atan2(ratio_imag, ratio_real) * 360.0 / TWO_PI);
      $fflush(response);
      point += 1;
      if (point == frequencies.size()) begin
        if (response != STDOUT)
          $fclose(response);
        $finish;
      end
      start = substep;
      omega = TWO_PI * frequencies[point];
      clear_sums();
    end

    vin = amplitude * $sin(omega * ((substep - start) * SUBSTEP));
  endfunction

endmodule
