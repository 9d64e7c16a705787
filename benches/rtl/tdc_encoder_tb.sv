// Self-checking bench of the encoder against its reference model, with a reset test.
`timescale 1ns / 1ps

module tdc_encoder_tb;

  localparam real PERIOD = 20.0;    // fb at 50 MHz
  localparam real SETTLE = 0.3;     // sampler outputs change this long after the stop edge
  localparam int  TAPS = 32;
  localparam int  SHOWN = 20;       // failures printed in full

  logic        clk = 1'b0;
  logic        rst_n;
  logic [32:1] therm = 'x;
  logic [4:0]  code;
  logic        over;

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;

  logic [4:0] held_code;            // what the register must hold until the next edge
  logic       held_over;

  tdc_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code), .over(over));

  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  // Each filtered tap is the majority of its sampler and the two neighbours, with a set
  // sampler assumed below tap 1 and a clear one above tap 32. Taps 1 to 31 are counted and
  // tap 32 is the overflow. A filtered line that is clear at tap 1 but set at tap 32 is still
  // clearing, so it reads as code 0.
  typedef logic [5:0] result_t;     // {code, over}

  function automatic result_t reference(input logic [32:1] samplers);
    int line[0:TAPS + 1];
    int majority[1:TAPS];
    int ones = 0;

    line[0] = 1;
    line[TAPS + 1] = 0;
    for (int tap = 1; tap <= TAPS; tap++)
      line[tap] = samplers[tap] ? 1 : 0;

    for (int tap = 1; tap <= TAPS; tap++)
      majority[tap] = (line[tap - 1] + line[tap] + line[tap + 1] >= 2) ? 1 : 0;

    if (majority[1] == 0 && majority[TAPS] == 1)
      return {5'd0, 1'b0};

    for (int tap = 1; tap < TAPS; tap++)
      ones += majority[tap];
    return {5'(ones), majority[TAPS] == 1};
  endfunction

  // PATTERNS
  function automatic logic [32:1] thermometer(input int ones);
    logic [32:1] samplers = '0;
    for (int tap = 1; tap <= ones; tap++)
      samplers[tap] = 1'b1;
    return samplers;
  endfunction

  function automatic logic [32:1] clearing(input int cleared);
    return ~thermometer(cleared);
  endfunction

  function automatic logic [32:1] flip(input logic [32:1] samplers, input int tap);
    samplers[tap] = ~samplers[tap];
    return samplers;
  endfunction

  // CHECKS
  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL %s", message);
  endtask

  task automatic check(input string name, input result_t want);
    checks++;
    if (code !== want[5:1] || over !== want[0])
      fail($sformatf("%s at %0t ns: code %b over %b, expected code %0d over %b",
                     name, $time, code, over, want[5:1], want[0]));
  endtask

  // Icarus 13.0 evaluates $isunknown of a concatenation wrongly, so each bit is tested alone.
  task automatic count_unknowns(input string name);
    int unknown = 0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if ($isunknown(code[bit_index]))
        unknown++;
    if ($isunknown(over))
      unknown++;
    reset_unknowns += unknown;
    if (unknown != 0)
      $display("UNKNOWN %s at %0t ns: code %b over %b", name, $time, code, over);
  endtask

  // One conversion. The samplers settle shortly after a stop edge, and their result must
  // appear at the following edge and hold through that period.
  task automatic convert(input string name, input logic [32:1] samplers);
    @(posedge clk);
    #0.1;
    check({name, ": previous result after the edge"}, {held_code, held_over});
    #(SETTLE - 0.1);
    therm = samplers;
    #1.0;
    check({name, ": no change before the next edge"}, {held_code, held_over});
    #(PERIOD - SETTLE - 2.0);
    check({name, ": held to the end of the period"}, {held_code, held_over});
    {held_code, held_over} = reference(samplers);
  endtask

  // A directed case also checks the model against a value worked out by hand.
  task automatic convert_known(input string name, input logic [32:1] samplers,
                               input int want_code, input logic want_over);
    result_t model = reference(samplers);
    checks++;
    if (model[5:1] != want_code || model[0] !== want_over)
      fail($sformatf("%s: model gives code %0d over %b, expected code %0d over %b",
                     name, model[5:1], model[0], want_code, want_over));
    convert(name, samplers);
  endtask

  int seed = 1;                     // fixed, so every run draws the same words

  initial begin
    // RESET WITH UNKNOWN SAMPLERS
    rst_n = 1'b0;
    #1.0;
    count_unknowns("in reset before a clock");
    check("reset value", {5'd0, 1'b0});
    repeat (2) begin
      @(posedge clk);
      #0.1;
      count_unknowns("in reset after a clock edge");
      check("reset holds through a clock edge", {5'd0, 1'b0});
    end

    // RELEASE
    @(negedge clk);
    rst_n = 1'b1;
    #0.1;
    count_unknowns("after the release, before a clock");
    check("reset value after the release", {5'd0, 1'b0});
    therm = thermometer(7);
    @(posedge clk);
    #0.1;
    count_unknowns("at the first clock after the release");
    check("first clock after the release", {5'd7, 1'b0});
    {held_code, held_over} = reference(therm);

    // DIRECTED CASES
    convert_known("empty line", thermometer(0), 0, 1'b0);
    convert_known("one tap", thermometer(1), 1, 1'b0);
    convert_known("31 taps", thermometer(31), 31, 1'b0);
    convert_known("full line sets over", thermometer(32), 31, 1'b1);
    convert_known("over clears again", thermometer(31), 31, 1'b0);
    convert_known("lone 1 at tap 32 is a bubble", flip(thermometer(5), 32), 5, 1'b0);
    convert_known("lone 0 at tap 32 of a full line", flip(thermometer(32), 32), 31, 1'b0);
    convert_known("lone 0 at tap 1 of a full line", flip(thermometer(32), 1), 31, 1'b1);
    convert_known("lone 1 at tap 2 of an empty line", flip(thermometer(0), 2), 1, 1'b0);
    convert_known("lone 0 at tap 1", flip(thermometer(10), 1), 10, 1'b0);
    convert_known("lone 1 far above the edge", flip(thermometer(12), 20), 12, 1'b0);
    convert_known("lone 0 in a full line", flip(thermometer(32), 16), 31, 1'b1);
    convert_known("lone 1 at tap 3 of an empty line", flip(thermometer(0), 3), 0, 1'b0);
    convert_known("swapped pair at the edge", flip(flip(thermometer(10), 10), 11), 10, 1'b0);
    convert_known("clearing from tap 2", clearing(1), 31, 1'b1);
    convert_known("clearing under the stop edge", clearing(12), 0, 1'b0);
    convert_known("clearing all but taps 31 and 32", clearing(30), 0, 1'b0);
    convert_known("lone 1 at tap 32 of an empty line", clearing(31), 0, 1'b0);
    convert_known("full line after an early stop", thermometer(32), 31, 1'b1);

    // CLEAN THERMOMETERS
    for (int ones = 0; ones <= TAPS; ones++)
      convert_known($sformatf("thermometer %0d", ones), thermometer(ones),
                    ones < TAPS ? ones : 31, ones == TAPS);

    // CLEARING LINE
    // Tap 1 cleared alone is a bubble under the padded set tap below, so the line reads full.
    for (int cleared = 1; cleared < TAPS; cleared++)
      convert($sformatf("clearing with %0d taps reset", cleared), clearing(cleared));
    for (int cleared = 2; cleared < TAPS; cleared++)
      for (int tap = 1; tap <= TAPS; tap++)
        convert($sformatf("clearing with %0d taps reset, tap %0d flipped", cleared, tap),
                flip(clearing(cleared), tap));

    // SINGLE BUBBLES
    for (int ones = 0; ones <= TAPS; ones++)
      for (int tap = 1; tap <= TAPS; tap++)
        convert($sformatf("thermometer %0d, tap %0d flipped", ones, tap),
                flip(thermometer(ones), tap));

    // DOUBLE BUBBLES
    for (int ones = 0; ones <= TAPS; ones++)
      for (int first = 1; first <= TAPS - 2; first++)
        for (int second = first + 2; second <= TAPS; second++)
          convert($sformatf("thermometer %0d, taps %0d and %0d flipped", ones, first, second),
                  flip(flip(thermometer(ones), first), second));

    // RANDOM WORDS
    for (int word = 0; word < 1000; word++)
      convert($sformatf("random word %0d", word), $random(seed));

    // LAST RESULT
    @(posedge clk);
    #0.1;
    check("last result after the edge", {held_code, held_over});

    // ASYNCHRONOUS RESET IN OPERATION
    convert("full line before reset", thermometer(32));
    @(posedge clk);
    #5.0;
    check("full line registered", {5'd31, 1'b1});
    therm = 'x;
    rst_n = 1'b0;
    #0.5;
    count_unknowns("reset in operation, before a clock");
    check("reset without a clock", {5'd0, 1'b0});
    @(posedge clk);
    #0.1;
    count_unknowns("reset in operation, after a clock edge");
    check("reset holds through a clock edge", {5'd0, 1'b0});

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $display("tdc_encoder_tb finished");
    $finish(0);
  end

endmodule
