// Bubble-correcting thermometer-to-binary encoder for the fifteen comparators.
module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] therm,
    output logic [3:0]  code
);

  logic [14:0] captured;
  logic [14:0] corrected;

  // CAPTURE
  // The comparators evaluate while clk is high, so their word is taken on the falling edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) captured <= '0;
    else        captured <= therm;
  end

  // BUBBLE CORRECTION
  // Three-input majority on each bit, with ones below the bottom and zeros above the top.
  always_comb begin
    for (int k = 0; k < 15; k++) begin
      logic below, above;
      below = (k == 0)  ? 1'b1 : captured[k - 1];
      above = (k == 14) ? 1'b0 : captured[k + 1];
      corrected[k] = (below & captured[k]) | (captured[k] & above) | (below & above);
    end
  end

  // ENCODE
  function automatic logic [3:0] ones(input logic [14:0] word);
    logic [3:0] count;
    count = '0;
    for (int k = 0; k < 15; k++) count = count + {3'b000, word[k]};
    return count;
  endfunction

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else        code <= ones(corrected);
  end

endmodule
