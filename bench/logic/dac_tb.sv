`timescale 1ns / 1ps

module dac_tb;

  localparam real PERIOD = 4.0;
  localparam real LSB_CURRENT = 4.00e-3 / 255.0;
  localparam real TERMINATION = 50.0;
  localparam real STEP = 2.0 * TERMINATION * LSB_CURRENT;
  localparam real TOLERANCE = 0.25 * STEP;
  localparam int RESET_CODE = 128;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  code = 8'd0;
  logic [14:0] therm;
  logic [3:0]  bin;
  real         outp, outn;

  dac_decoder decoder (.rst_n, .clk, .code, .therm, .bin);
  dac_model model (.clk, .therm, .bin, .outp, .outn);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int reset_unknowns = 0;
  int checks = 0;
  int line_checks = 0;

  // expected pipeline: decoder register at the rising edge, cells at the falling edge
  int registered = -1;
  int steered = -1;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) registered <= RESET_CODE;
    else registered <= code;
  end

  always @(negedge clk) steered <= registered;

  // lines t1..t15 then b3..b0, as the cells take them
  function automatic logic [18:0] expected_lines(input int value);
    logic [18:0] lines;
    for (int k = 1; k <= 15; k++) lines[19 - k] = (value >> 4) >= k;
    for (int bit_index = 0; bit_index < 4; bit_index++) lines[bit_index] = value[bit_index];
    return lines;
  endfunction

  function automatic string line_name(input int position);
    if (position >= 4) return $sformatf("t%0d", 19 - position);
    return $sformatf("b%0d", position);
  endfunction

  // every line against the code registered at the last rising edge, one failure per wrong line
  task automatic check_lines;
    logic [18:0] actual, expected;
    if (registered < 0) return;
    actual = {therm[0], therm[1], therm[2], therm[3], therm[4], therm[5], therm[6], therm[7], therm[8],
              therm[9], therm[10], therm[11], therm[12], therm[13], therm[14], bin};
    expected = expected_lines(registered);
    line_checks++;
    for (int position = 18; position >= 0; position--) begin
      if (actual[position] !== expected[position]) begin
        failures++;
        $display("fail: %0.3f ns, code %0d registered, line %s is %b, expected %b",
                 $realtime, registered, line_name(position), actual[position], expected[position]);
      end
    end
  endtask

  // settled output, checked 20 ps before the falling edge that moves it
  task automatic check_output;
    real expected, actual;
    if (steered < 0) return;
    expected = -TERMINATION * (2.0 * steered - 255.0) * LSB_CURRENT;
    actual = outp - outn;
    checks++;
    if (!(actual == actual) || actual > expected + TOLERANCE || actual < expected - TOLERANCE) begin
      failures++;
      $display("fail: %0.3f ns, code %0d steered, outp - outn %0.6f V, ideal %0.6f V",
               $realtime, steered, actual, expected);
    end
    if (^{therm, bin} === 1'bx) begin
      failures++;
      $display("fail: %0.3f ns, decoder outputs unknown (therm %b, bin %b)", $realtime, therm, bin);
    end
  endtask

  initial begin
    #(PERIOD / 2 - 0.02);
    forever begin
      check_lines();
      check_output();
      #(PERIOD);
    end
  end

  // unknown decoder bits while reset is asserted
  task automatic count_unknowns(input string when);
    logic [18:0] bits;
    int unknown;
    bits = {therm, bin};
    unknown = 0;
    for (int i = 0; i < 19; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) unknown++;
    reset_unknowns += unknown;
    if (unknown > 0) $display("fail: %0.3f ns, %0d decoder bits unknown %s", $realtime, unknown, when);
    if (!unknown && {therm, bin} !== {15'h00ff, 4'h0}) begin
      failures++;
      $display("fail: %0.3f ns, reset state therm %b bin %b, not code %0d", $realtime, therm, bin, RESET_CODE);
    end
  endtask

  // code applied mid-period, half a period from either clock edge
  task automatic apply(input int value);
    @(posedge clk);
    #(PERIOD / 2 + 0.3);
    code = value[7:0];
  endtask

  int seed = 20261;

  initial begin
    // power-up reset over two rising edges
    #(0.2);
    rst_n = 1'b0;
    #(0.8);
    count_unknowns("at power-up reset");
    #(2 * PERIOD);
    rst_n = 1'b1;

    // every code up and down, so each carry is crossed in both directions
    for (int value = 0; value < 256; value++) apply(value);
    for (int value = 255; value >= 0; value--) apply(value);

    // each 16 LSB boundary as a single step both ways, and the mid-scale carry
    for (int k = 1; k < 16; k++) begin
      apply(16 * k - 1);
      apply(16 * k);
      apply(16 * k - 1);
    end
    repeat (3) begin
      apply(127);
      apply(128);
    end

    // full-scale steps
    repeat (2) begin
      apply(0);
      apply(255);
    end

    // reset asserted in the middle of a sequence, away from the clock edges
    apply(37);
    apply(201);
    #(0.9);
    rst_n = 1'b0;
    #(0.5);
    count_unknowns("after reset in a sequence");
    apply(250);
    apply(3);
    @(posedge clk);
    #(1.3);
    rst_n = 1'b1;

    // pseudo-random codes from a fixed seed
    repeat (200) apply($random(seed) & 255);
    apply(0);

    // let the last code reach the output
    repeat (3) @(posedge clk);
    #(PERIOD / 2);

    if (checks < 700 || line_checks < 700) begin
      failures++;
      $display("fail: only %0d output checks and %0d line checks made", checks, line_checks);
    end
    $display("checks = %0d", checks);
    $display("line_checks = %0d", line_checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
