// Bubble-filtered thermometer-to-binary encoder with a registered code and overflow.
module tdc_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [32:1] therm,
  output logic [4:0]  code,
  output logic        over
);

  logic [33:0] padded;
  logic [32:1] filtered;
  logic [4:0]  count;
  logic        clearing;

  // BUBBLE FILTER
  // Bit 1 is padded below with a 1 and bit 32 above with a 0, so a clean thermometer of any
  // length passes unchanged and a lone bubble at either end is still removed.
  assign padded = {1'b0, therm, 1'b1};

  always_comb
    for (int i = 1; i <= 32; i++)
      filtered[i] = (padded[i-1] & padded[i]) | (padded[i] & padded[i+1]) | (padded[i-1] & padded[i+1]);

  // ONES COUNT
  // A carry-save tree of full adders, each on neighbouring bits of one weight, so that every
  // level stays a thermometer and a long move of the code toggles few adders. The last level
  // ripples.
  logic [9:0] sum1, carry1;
  logic [2:0] sum2, carry2, sum2b, carry2b;
  logic       sum3, carry3, sum3b, carry3b, sum3c, carry3c;
  logic       sum4, carry4, sum4b, carry4b, sum4c, carry4c, sum4d, carry4d;
  logic       carry5, carry5b, carry5c;

  for (genvar j = 0; j < 10; j++) begin : level1
    tdc_full_adder add (filtered[3*j+1], filtered[3*j+2], filtered[3*j+3], sum1[j], carry1[j]);
  end
  for (genvar k = 0; k < 3; k++) begin : level2
    tdc_full_adder add_sum (sum1[3*k], sum1[3*k+1], sum1[3*k+2], sum2[k], carry2[k]);
    tdc_full_adder add_carry (carry1[3*k], carry1[3*k+1], carry1[3*k+2], sum2b[k], carry2b[k]);
  end
  tdc_full_adder add3 (sum2[0], sum2[1], sum2[2], sum3, carry3);
  tdc_full_adder add3b (sum2b[0], sum2b[1], sum2b[2], sum3b, carry3b);
  tdc_full_adder add3c (carry2[0], carry2[1], carry2[2], sum3c, carry3c);
  tdc_full_adder add4 (sum3, sum1[9], filtered[31], sum4, carry4);
  tdc_full_adder add4b (sum3b, sum3c, carry1[9], sum4b, carry4b);
  tdc_full_adder add4c (carry2b[0], carry2b[1], carry2b[2], sum4c, carry4c);
  tdc_full_adder add4d (carry3b, carry3c, carry4b, sum4d, carry4d);
  tdc_full_adder add5 (sum4b, carry3, carry4, count[1], carry5);
  tdc_full_adder add5b (sum4c, sum4d, carry5, count[2], carry5b);
  tdc_full_adder add5c (carry4c, carry4d, carry5b, count[3], carry5c);
  assign count[0] = sum4;
  assign count[4] = carry5c;

  // CLEARING RULE
  // A start edge never leaves bit 1 clear with bit 32 set. That pattern is the falling edge
  // clearing the line under the stop edge, so it reads as an early stop (code 0, no overflow).
  assign clearing = ~filtered[1] & filtered[32];

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= '0;
      over <= 1'b0;
    end else begin
      code <= clearing ? 5'd0 : count;
      over <= filtered[32] & ~clearing;
    end

endmodule

// One full adder, kept whole so that synthesis maps it to one adder cell.
(* keep_hierarchy *)
module tdc_full_adder (
  input  logic a,
  input  logic b,
  input  logic c,
  output logic sum,
  output logic carry
);

  assign sum = a ^ b ^ c;
  assign carry = (a & b) | (a & c) | (b & c);

endmodule
