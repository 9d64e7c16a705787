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
  always_comb begin
    count = '0;
    for (int i = 1; i <= 31; i++)
      count = count + 5'(filtered[i]);
  end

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
