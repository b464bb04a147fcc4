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
  // It has a register stage of its own, since the kit's slow corner cannot take the
  // correction and the encoding within one period.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) corrected <= '0;
    else        corrected <= majority(captured);
  end

  function automatic logic [14:0] majority(input logic [14:0] word);
    logic [14:0] voted;
    for (int k = 0; k < 15; k++) begin
      logic below, above;
      below = (k == 0)  ? 1'b1 : word[k - 1];
      above = (k == 14) ? 1'b0 : word[k + 1];
      voted[k] = (below & word[k]) | (word[k] & above) | (below & above);
    end
    return voted;
  endfunction

  // ENCODE
  // On a thermometer word each code bit is an OR of edge terms, two gate levels
  // deep, where a count of ones would need an adder tree within the period.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else        code <= binary(corrected);
  end

  function automatic logic [3:0] binary(input logic [14:0] word);
    logic [3:0] bits;
    bits[3] = word[7];
    bits[2] = (word[3] & ~word[7]) | word[11];
    bits[1] = (word[1] & ~word[3]) | (word[5] & ~word[7]) | (word[9] & ~word[11]) | word[13];
    bits[0] = (word[0] & ~word[1]) | (word[2] & ~word[3]) | (word[4] & ~word[5]) | (word[6] & ~word[7])
            | (word[8] & ~word[9]) | (word[10] & ~word[11]) | (word[12] & ~word[13]) | word[14];
    return bits;
  endfunction

endmodule
