// Trim controller reset test

`timescale 1ns / 1ps

module reset_tb;

  logic       tclk, rst_n, test_en, cmp, en, load;
  logic [5:0] code1_in, code2_in;
  logic [2:0] gain1, gain2;
  wire  [2:0] g1, g2;
  wire  [5:0] code1, code2;
  wire        tap1_en, tap2_en, obs_en, swap, done, stage_en;

  trim_ctrl dut (
    .tclk(tclk), .rst_n(rst_n), .test_en(test_en), .cmp(cmp), .en(en), .load(load),
    .code1_in(code1_in), .code2_in(code2_in), .gain1(gain1), .gain2(gain2),
    .g1(g1), .g2(g2), .code1(code1), .code2(code2), .tap1_en(tap1_en), .tap2_en(tap2_en),
    .obs_en(obs_en), .swap(swap), .done(done), .stage_en(stage_en)
  );

  int unknowns = 0;

  // Count the unknown bits of one output
  task automatic count_output(input string name, input logic [5:0] value, input int width);
    int bad;
    string bits;
    bad = 0;
    bits = "";
    for (int index = width - 1; index >= 0; index--) begin
      if (value[index] !== 1'b0 && value[index] !== 1'b1) bad++;
      bits = {bits, $sformatf("%b", value[index])};
    end
    unknowns += bad;
    if (bad > 0) $display("  %s %s, %0d unknown", name, bits, bad);
    else $display("  %s %s", name, bits);
  endtask

  initial begin
    // Drive every input unknown, the clock too
    $display("driving every input of trim_ctrl to x");
    {tclk, rst_n, test_en, cmp, en, load, code1_in, code2_in, gain1, gain2} = 'x;
    #10;

    $display("asserting rst_n");
    rst_n = 1'b0;
    #10;

    // Clock with the other inputs still unknown
    $display("clocking tclk 4 times with the other inputs unknown");
    repeat (4) begin
      tclk = 1'b0;
      #10;
      tclk = 1'b1;
      #10;
    end

    $display("outputs after reset");
    count_output("g1", g1, 3);
    count_output("g2", g2, 3);
    count_output("code1", code1, 6);
    count_output("code2", code2, 6);
    count_output("tap1_en", tap1_en, 1);
    count_output("tap2_en", tap2_en, 1);
    count_output("obs_en", obs_en, 1);
    count_output("swap", swap, 1);
    count_output("done", done, 1);
    count_output("stage_en", stage_en, 1);

    $display("reset_unknowns = %0d", unknowns);
    $display("reset test finished");
    $finish;
  end

endmodule
