// LNA control logic testbench

`timescale 1ns / 1ps

module lna_ctrl_tb;

  localparam int CODES = 32;
  localparam int OUTPUT_BITS = 7;

  logic       en;
  logic [4:0] trim;
  wire  [4:0] dac_bn;
  wire        pd;
  wire        pdb;

  int vectors = 0;
  int failures = 0;
  int reset_cases = 0;
  int unknown_outputs = 0;

  lna_ctrl dut (
    .en    (en),
    .trim  (trim),
    .dac_bn(dac_bn),
    .pd    (pd),
    .pdb   (pdb)
  );

  // Reference model: the DAC takes the trim code while enabled and code 0
  // while powered down, and dac_bn is that code active low (31 - code)
  function automatic logic [OUTPUT_BITS-1:0] reference(input logic enable, input int code);
    int switched;
    logic [4:0] switches_low;
    logic power_down;

    if (enable) begin
      switched = code;
      power_down = 1'b0;
    end else begin
      switched = 0;
      power_down = 1'b1;
    end
    switches_low = 5'(CODES - 1 - switched);
    return {!power_down, power_down, switches_low};
  endfunction

  // Compare every output bit, so that x and z count as wrong
  task automatic check(input logic enable, input int code, input string label);
    logic [OUTPUT_BITS-1:0] expected;
    logic [OUTPUT_BITS-1:0] actual;

    expected = reference(enable, code);
    actual = {pdb, pd, dac_bn};
    if (actual !== expected) begin
      failures++;
      $display("mismatch %s: en %b trim %b gives pdb pd dac_bn %b, expected %b",
               label, en, trim, actual, expected);
    end
  endtask

  // Count unknown outputs while en is low, then check their levels
  task automatic judge_reset(input string label);
    logic [OUTPUT_BITS-1:0] actual;

    #5;
    actual = {pdb, pd, dac_bn};
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if ($isunknown(actual[bit_index]))
        unknown_outputs++;
    check(1'b0, 0, label);
    reset_cases++;
  endtask

  initial begin
    // Power up with en low and the trim pins never driven
    en = 1'b0;
    judge_reset("at power-up");

    // Hold en low with floating and mixed trim pins
    trim = 5'bzzzzz;
    judge_reset("with trim floating");
    trim = 5'bxxxxx;
    judge_reset("with trim unknown");
    trim = 5'bx0z1x;
    judge_reset("with trim mixed");
    trim = 5'b1zx0z;
    judge_reset("with trim mixed");

    // Drive every input vector
    for (int enable = 0; enable < 2; enable++)
      for (int code = 0; code < CODES; code++) begin
        en = 1'(enable);
        trim = 5'(code);
        #5;
        check(en, code, "in operation");
        vectors++;
      end

    $display("vectors = %0d", vectors);
    $display("failures = %0d", failures);
    $display("reset_cases = %0d", reset_cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
