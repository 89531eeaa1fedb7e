// ============================================================================
// pulsegen_driver.sv  File-driven testbench of the pulse generator
// ============================================================================

module pulsegen_driver;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       range = 1'b0;
  logic [3:0] code  = 4'd0;
  logic [5:0] pulses;

  pulsegen dut (
    .clk   (clk),
    .rst_n (rst_n),
    .range (range),
    .code  (code),
    .trk   (pulses[5]),
    .on_d  (pulses[4]),
    .on_f  (pulses[3]),
    .on_c  (pulses[2]),
    .cm1   (pulses[1]),
    .cm2   (pulses[0])
  );

  // One stimulus line per clock period: rst_n range code. The inputs change
  // while clk is low, ahead of the rising edge that samples them. The outputs
  // are logged around both edges of the period as four words in the order of
  // the pulses vector: before the rising edge, after it, before the falling
  // edge and after it.
  initial begin
    string      stimulus_path;
    string      response_path;
    int         stimulus;
    int         response;
    int         lines;
    logic       reset_value;
    logic       range_value;
    logic [3:0] code_value;

    if (!$value$plusargs("stimulus=%s", stimulus_path) ||
        !$value$plusargs("response=%s", response_path))
      $fatal(1, "usage: +stimulus=FILE +response=FILE");

    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "cannot read %s", stimulus_path);
    response = $fopen(response_path, "w");
    if (response == 0) $fatal(1, "cannot write %s", response_path);

    lines = 0;
    while ($fscanf(stimulus, "%d %d %d\n", reset_value, range_value, code_value) == 3) begin
      rst_n = reset_value;
      range = range_value;
      code  = code_value;
      #1 $fwrite(response, "%b ", pulses);
      #1 clk = 1'b1;
      #1 $fwrite(response, "%b ", pulses);
      #1 $fwrite(response, "%b ", pulses);
      #1 clk = 1'b0;
      #1 $fwrite(response, "%b\n", pulses);
      #1;
      lines++;
    end

    $fclose(stimulus);
    $fclose(response);
    if (lines == 0) $fatal(1, "no stimulus in %s", stimulus_path);
    $finish;
  end

endmodule
