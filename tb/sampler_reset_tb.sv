// Sampler retiming reset test

`timescale 1ns / 1ps

module sampler_reset_tb;

  localparam real QUARTER = 1000.0 / 60.0 / 4.0;

  logic        rst_n, tap7, tap15, tap23;
  logic [31:0] q;
  wire  [31:0] word;
  wire         word_clk;

  sampler_ctrl dut (
    .rst_n(rst_n), .tap7(tap7), .tap15(tap15), .tap23(tap23), .q(q),
    .word(word), .word_clk(word_clk)
  );

  int unknowns = 0;

  // Count the unknown bits of word, and of word_clk once tap15 is known. word_clk is tap15
  // itself, so it can only be known when tap15 is.
  task automatic count_outputs(input string when);
    int bad;
    string clock_text;
    bad = 0;
    for (int index = 0; index < 32; index++)
      if (word[index] !== 1'b0 && word[index] !== 1'b1) bad++;
    if (tap15 === 1'b0 || tap15 === 1'b1) begin
      if (word_clk !== 1'b0 && word_clk !== 1'b1) bad++;
      clock_text = $sformatf("word_clk %b", word_clk);
    end else clock_text = $sformatf("word_clk %b with tap15 %b, not counted", word_clk, tap15);
    unknowns += bad;
    if (bad > 0) $display("  %s: word %h, %s, %0d unknown", when, word, clock_text, bad);
    else $display("  %s: word %h, %s", when, word, clock_text);
  endtask

  initial begin
    // Drive every input unknown, the taps too
    $display("driving every input of sampler_ctrl to x");
    {rst_n, tap7, tap15, tap23, q} = 'x;
    #10;

    $display("asserting rst_n");
    rst_n = 1'b0;
    #10;
    count_outputs("taps unknown");

    // Clock the three taps at their places in the period with q still unknown. Tap 7 rises a
    // quarter period after ref, tap 15 half a period and tap 23 three quarters, each high for
    // half a period.
    {tap7, tap15, tap23} = 3'b000;
    #1;
    count_outputs("taps low");
    $display("clocking the three taps for 4 periods with q unknown");
    for (int period = 0; period < 4; period++) begin
      #(QUARTER - 1.0);
      tap7 = 1'b1;
      if (period > 0) tap23 = 1'b0;
      #1;
      count_outputs($sformatf("period %0d, tap7 rose", period));
      #(QUARTER - 1.0);
      tap15 = 1'b1;
      #1;
      count_outputs($sformatf("period %0d, tap15 rose", period));
      #(QUARTER - 1.0);
      tap23 = 1'b1;
      tap7 = 1'b0;
      #1;
      count_outputs($sformatf("period %0d, tap23 rose", period));
      #(QUARTER - 1.0);
      tap15 = 1'b0;
      #1;
      count_outputs($sformatf("period %0d, tap15 fell", period));
    end

    $display("reset_unknowns = %0d", unknowns);
    $display("sampler reset test finished");
    $finish;
  end

endmodule
