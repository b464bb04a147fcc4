// Bubble-correcting thermometer-to-binary encoder for the fifteen comparators.
module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] therm,
    output logic [3:0]  code
);

  logic [14:0] word;  // corrected word, no reset

  // BUBBLE CORRECTION AND WORD REGISTER
  always_ff @(posedge clk) word <= majority(therm);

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
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else        code <= binary(word);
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
