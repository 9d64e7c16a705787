`timescale 1ns / 1ps

module tdc_encoder_tb;

  localparam real PERIOD = 20.0;  // fb at 50 MHz
  localparam real SETTLE = 0.3;   // sampler outputs change this long after the stop edge

  logic        clk = 1'b0;
  logic        rst_n;
  logic [32:1] therm = 'x;
  logic [4:0]  code;
  logic        over;

  int passed = 0;
  int failed = 0;
  int reset_unknowns = 0;

  logic [4:0] previous_code;      // expected register contents before the next edge
  logic       previous_over;

  tdc_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code), .over(over));

  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  function automatic logic [5:0] model(input logic [32:1] pattern);
    logic [32:1] filtered;
    logic below, above;
    int ones;
    for (int i = 1; i <= 32; i++) begin
      below = (i == 1) ? 1'b1 : pattern[i-1];
      above = (i == 32) ? 1'b0 : pattern[i+1];
      filtered[i] = (below + pattern[i] + above) >= 2;
    end
    ones = $countones(filtered[31:1]);
    if (!filtered[1] && filtered[32])
      return {5'd0, 1'b0};
    return {5'(ones), filtered[32]};
  endfunction

  // PATTERNS
  function automatic logic [32:1] thermometer(input int ones);
    logic [32:1] pattern = '0;
    for (int i = 1; i <= ones; i++)
      pattern[i] = 1'b1;
    return pattern;
  endfunction

  function automatic logic [32:1] clearing_line(input int cleared);
    return ~thermometer(cleared);
  endfunction

  // CHECKS
  task automatic check(input string name, input logic [4:0] want_code, input logic want_over);
    if (code === want_code && over === want_over) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t: code %b over %b, expected code %0d over %b",
               name, $time, code, over, want_code, want_over);
    end
  endtask

  // Icarus 13.0 evaluates $isunknown of a concatenation wrongly, so each bit is tested alone.
  task automatic count_unknowns(input string name);
    int unknowns = 0;
    for (int i = 0; i < 5; i++)
      if ($isunknown(code[i])) unknowns++;
    if ($isunknown(over)) unknowns++;
    reset_unknowns += unknowns;
    if (unknowns != 0) begin
      failed++;
      $display("FAIL %s at %0t: code %b over %b", name, $time, code, over);
    end else begin
      passed++;
    end
  endtask

  // One conversion: the samplers settle shortly after a stop edge and the result must appear
  // only at the following edge, together with the literal expected values.
  task automatic convert(input string name, input logic [32:1] pattern,
                         input logic [4:0] want_code, input logic want_over);
    logic [5:0] reference;
    reference = model(pattern);
    if (reference !== {want_code, want_over}) begin
      failed++;
      $display("FAIL %s: model gives code %0d over %b, expected code %0d over %b",
               name, reference[5:1], reference[0], want_code, want_over);
    end

    @(posedge clk);
    #0.1;
    check({name, ": previous result after the edge"}, previous_code, previous_over);
    #(SETTLE - 0.1);
    therm = pattern;
    #1.0;
    check({name, ": no change before the next edge"}, previous_code, previous_over);
    #(PERIOD - SETTLE - 2.0);
    check({name, ": held to the end of the period"}, previous_code, previous_over);
    previous_code = want_code;
    previous_over = want_over;
  endtask

  task automatic convert_model(input string name, input logic [32:1] pattern);
    logic [5:0] reference;
    reference = model(pattern);
    convert(name, pattern, reference[5:1], reference[0]);
  endtask

  task automatic flush(input string name);
    @(posedge clk);
    #0.1;
    check({name, ": last result after the edge"}, previous_code, previous_over);
  endtask

  logic [32:1] pattern;
  int seed = 1;           // fixed, so every run draws the same patterns

  initial begin
    // RESET
    rst_n = 1'b0;
    #1.0;
    count_unknowns("outputs in reset with unknown samplers");
    check("reset value", 5'd0, 1'b0);
    @(posedge clk);
    #0.1;
    count_unknowns("outputs in reset after a clock edge");
    #(SETTLE - 0.1);
    therm = thermometer(7);
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #0.1;
    count_unknowns("outputs after the first clock");
    check("first clock", 5'd7, 1'b0);
    previous_code = 5'd7;
    previous_over = 1'b0;

    // CLEAN THERMOMETER CODES
    for (int k = 0; k <= 31; k++)
      convert($sformatf("thermometer %0d", k), thermometer(k), 5'(k), 1'b0);
    convert("all ones", thermometer(32), 5'd31, 1'b1);
    convert("all zeros", thermometer(0), 5'd0, 1'b0);

    // CLEARING LINE
    for (int m = 2; m <= 31; m++)
      convert($sformatf("clearing with %0d taps reset", m), clearing_line(m), 5'd0, 1'b0);
    convert("first tap reset is a bubble", clearing_line(1), 5'd31, 1'b1);

    // SINGLE BUBBLES
    for (int k = 3; k <= 29; k += 2) begin
      pattern = thermometer(k);
      pattern[k - 2] = 1'b0;
      convert($sformatf("lone 0 below the edge of %0d", k), pattern, 5'(k), 1'b0);
      pattern = thermometer(k);
      pattern[k + 3] = 1'b1;
      convert($sformatf("lone 1 above the edge of %0d", k), pattern, 5'(k), 1'b0);
    end
    pattern = thermometer(12);
    pattern[20] = 1'b1;
    convert("lone 1 far above the edge", pattern, 5'd12, 1'b0);
    pattern = thermometer(32);
    pattern[16] = 1'b0;
    convert("lone 0 in a full line", pattern, 5'd31, 1'b1);
    pattern = thermometer(5);
    pattern[32] = 1'b1;
    convert("lone 1 at bit 32", pattern, 5'd5, 1'b0);
    pattern = thermometer(0);
    pattern[3] = 1'b1;
    convert("lone 1 at bit 3 of an empty line", pattern, 5'd0, 1'b0);
    pattern = thermometer(10);
    pattern[10] = 1'b0;
    pattern[11] = 1'b1;
    convert("swapped pair at the edge", pattern, 5'd10, 1'b0);

    // RANDOM PATTERNS
    for (int n = 0; n < 200; n++) begin
      pattern = $random(seed);
      convert_model($sformatf("random pattern %0d", n), pattern);
    end
    for (int n = 0; n < 100; n++) begin
      pattern = thermometer($unsigned($random(seed)) % 33) ^ (32'b1 << ($unsigned($random(seed)) % 32));
      convert_model($sformatf("random bubble %0d", n), pattern);
    end
    flush("flush");

    // ASYNCHRONOUS RESET
    convert("full line before reset", thermometer(32), 5'd31, 1'b1);
    @(posedge clk);
    #5.0;
    check("full line registered", 5'd31, 1'b1);
    rst_n = 1'b0;
    #0.5;
    check("reset without a clock", 5'd0, 1'b0);
    count_unknowns("outputs after a reset in operation");
    @(posedge clk);
    #0.1;
    check("reset holds through a clock edge", 5'd0, 1'b0);

    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(0, "tdc_encoder bench failed");
    $finish(0);
  end

endmodule
