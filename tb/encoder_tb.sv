`timescale 1ns/1ps

module encoder_tb;

  localparam int LATENCY = 2;  // clock periods from a word on therm to its code

  logic        clk = 1'b0;
  logic        rst_n;
  logic [14:0] therm;
  logic [3:0]  code;

  int mismatches = 0;
  int unknowns = 0;
  int data_errors = 0;
  int reported = 0;
  int compared = 0;
  int reset_checks = 0;
  int seed = 20261;
  bit watching = 1'b0;  // set once reset has been asserted

  logic [14:0] words[$];
  int          expected[$];  // -1 where the word has no expected code

  encoder dut (
      .clk  (clk),
      .rst_n(rst_n),
      .therm(therm),
      .code (code)
  );

  always #0.5 clk = ~clk;

  // UNKNOWN OUTPUT WATCH
  always @(code) begin
    if (watching && $isunknown(code)) begin
      unknowns++;
      $display("%t: code went to %b", $realtime, code);
    end
  end

  // REFERENCE
  function automatic logic [14:0] thermometer(input int count);
    logic [14:0] word;
    word = '0;
    for (int k = 0; k < count; k++) word[k] = 1'b1;
    return word;
  endfunction

  // Expected code of a thermometer word or of one with a single flipped bit, and -1 for
  // any other word. A bubble at least two places from the edge is removed, and one nearer
  // the edge leaves the word's count of ones. Every candidate is tried, without an early
  // return, because vvp crashes on a return from inside nested loops.
  function automatic int reference(input logic [14:0] word);
    int result;
    result = -1;
    for (int c = 0; c <= 15; c++) begin
      if (word === thermometer(c)) result = c;
      for (int p = 0; p < 15; p++)
        if (word === (thermometer(c) ^ (15'd1 << p)))
          result = (p <= c - 3 || p >= c + 2) ? c : $countones(word);
    end
    return result;
  endfunction

  // CHECKS
  task automatic report(input string text);
    reported++;
    if (reported <= 40) $display("%t: %s", $realtime, text);
    else if (reported == 41) $display("further failures are counted but not printed");
  endtask

  task automatic expect_reset_code(input string instant, input logic [3:0] want = 4'd0);
    reset_checks++;
    if ($isunknown(code)) begin
      unknowns++;
      report($sformatf("code %b %s", code, instant));
    end else if (code !== want) begin
      mismatches++;
      report($sformatf("code %0d %s, expected %0d", code, instant, want));
    end
  endtask

  // One word enters in each clock period, like a comparator decision, and is taken on the
  // next rising edge. Its code is compared LATENCY periods after it enters.
  task automatic run_words(input string set_name);
    int want;
    for (int j = 0; j < words.size() + LATENCY; j++) begin
      @(posedge clk);
      #0.1;
      if (j < words.size()) therm = words[j];

      @(negedge clk);
      #0.25;
      if (j < LATENCY) continue;
      want = expected[j - LATENCY];
      compared++;
      if ($isunknown(code)) begin
        unknowns++;
        report($sformatf("%s word %h gave code %b", set_name, words[j - LATENCY], code));
      end else if (want >= 0 && code !== want[3:0]) begin
        mismatches++;
        report($sformatf("%s word %h gave code %0d, expected %0d", set_name, words[j - LATENCY], code,
                         want));
      end
    end
    words.delete();
    expected.delete();
  endtask

  // RESET TEST
  // rst_n falls from unknown after time 0, so the registers see the edge whatever
  // order the processes start in.
  task automatic reset_test();
    therm = 'x;
    #0.1 rst_n = 1'b0;
    watching = 1'b1;
    #0.05 expect_reset_code("at assertion");

    repeat (4) begin
      @(posedge clk);
      #0.25 expect_reset_code("unknown input, clock high");
      @(negedge clk);
      #0.25 expect_reset_code("unknown input, clock low");
    end

    repeat (8) begin
      @(posedge clk);
      #0.1 therm = $random(seed);
      #0.15 expect_reset_code("random input, clock high");
      @(negedge clk);
      #0.1 therm = $random(seed);
      #0.15 expect_reset_code("random input, clock low");
    end

    // The word register has no reset. The comparators hold a rail at every edge, so it takes
    // a defined word before the release, and the code register takes that word first.
    @(posedge clk);
    #0.1 therm = thermometer(9);
    @(posedge clk);
    @(negedge clk);
    #0.25;

    // Release in the low phase, so the rising edge follows it.
    rst_n = 1'b1;
    #0.05 expect_reset_code("at release");
    #0.1 therm = $random(seed);
    #0.05 expect_reset_code("after release, before the first capture");

    @(posedge clk);
    #0.25 expect_reset_code("first capture after release, word taken in reset", 4'd9);
  endtask

  // A pulse that holds no clock edge shows that the code register clears without the clock.
  // The word register keeps its word, so the next capture gives that word's code again.
  task automatic reset_while_running();
    words.push_back(thermometer(15));
    expected.push_back(15);
    run_words("before reset");
    #0.05 rst_n = 1'b0;
    #0.05 expect_reset_code("pulse between edges");
    #0.05 rst_n = 1'b1;
    #0.05 expect_reset_code("after the pulse");
    @(posedge clk);
    #0.25 expect_reset_code("first capture after the pulse", 4'd15);

    words.push_back(thermometer(15));
    expected.push_back(15);
    run_words("before reset");
    #0.1 therm = 'x;
    rst_n = 1'b0;
    #0.05 expect_reset_code("asserted between edges");
    repeat (3) begin
      @(posedge clk);
      #0.25 expect_reset_code("asserted, unknown input");
    end
    #0.1 therm = thermometer(7);
    @(posedge clk);
    #0.25 expect_reset_code("asserted, defined word");
    @(negedge clk);
    #0.05 rst_n = 1'b1;
    #0.05 expect_reset_code("at second release");
  endtask

  // MODEL WORDS
  function automatic bit is_blank(input string line);
    byte character;
    for (int k = 0; k < line.len(); k++) begin
      character = line[k];
      if (character != " " && character != "\t" && character != "\n" && character != "\r")
        return 1'b0;
    end
    return 1'b1;
  endfunction

  function automatic string trimmed(input string line);
    int last;
    last = line.len() - 1;
    while (last >= 0 && (line[last] == "\n" || line[last] == "\r")) last--;
    return line.substr(0, last);
  endfunction

  task automatic load_model_words(output int count, output int bubbles, output int disagree);
    string path, line, rest;
    int file, status, line_number, model_code, reference_code;
    logic [63:0] value;

    count = 0;
    bubbles = 0;
    disagree = 0;
    if (!$value$plusargs("words=%s", path)) $fatal(1, "no +words=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      if (is_blank(line)) continue;
      status = $sscanf(line, "%h %h %s", value, model_code, rest);
      if (status != 2 || $isunknown(value) || value > 64'h7fff || model_code < 0 || model_code > 15)
        $fatal(1, "%s line %0d is not a word and a code: %s", path, line_number, trimmed(line));

      reference_code = reference(value[14:0]);
      if (reference_code < 0) begin
        data_errors++;
        report($sformatf("%s line %0d: word %h has more than one bubble", path, line_number,
                         value[14:0]));
      end else begin
        if (value[14:0] !== thermometer($countones(value[14:0]))) bubbles++;
        if (model_code != reference_code) disagree++;
      end
      words.push_back(value[14:0]);
      expected.push_back(reference_code);
      count++;
    end
    $fclose(file);
    if (count == 0) $fatal(1, "%s holds no words", path);
  endtask

  // SEQUENCE
  initial begin
    int model_count, model_bubbles, model_disagree;
    logic [14:0] bubbled;
    logic [14:0] model_words[$];
    int          model_expected[$];

    load_model_words(model_count, model_bubbles, model_disagree);
    model_words = words;
    model_expected = expected;
    words.delete();
    expected.delete();

    reset_test();

    for (int c = 0; c <= 15; c++) begin
      words.push_back(thermometer(c));
      expected.push_back(c);
    end
    run_words("thermometer");

    for (int c = 0; c <= 15; c++) begin
      for (int p = 0; p < 15; p++) begin
        bubbled = thermometer(c) ^ (15'd1 << p);
        words.push_back(bubbled);
        expected.push_back((p <= c - 3 || p >= c + 2) ? c : $countones(bubbled));
      end
    end
    run_words("single bubble");

    reset_while_running();

    words = model_words;
    expected = model_expected;
    run_words("model");

    $display("model words: %0d read, %0d with one bubble, %0d with more than one",
             model_count, model_bubbles, data_errors);
    $display("model words whose own code differs from the reference: %0d (not judged)",
             model_disagree);
    if (compared != model_count + 16 + 16 * 15 + 2 || reset_checks != 37)
      $fatal(1, "%0d words and %0d reset instants checked", compared, reset_checks);

    $display("checked %0d words and %0d reset instants", compared, reset_checks);
    $display("mismatches %0d, unknown outputs %0d, data errors %0d", mismatches, unknowns,
             data_errors);
    $display("failures = %0d", mismatches + unknowns + data_errors);
    $finish(0);
  end

endmodule
