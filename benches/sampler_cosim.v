// Co-simulation wrapper for sampler_ctrl

// The d_cosim shim sets and reads port bits with a 32-bit int shift, so a port wider than
// 32 bits is scrambled. Verilator lists ports by width class (8, 16, 32 bits) and vlnggen
// keeps that order, so control comes before q and word_clk before word. The pins then run
// rst_n, tap23, tap15, tap7, q[31] to q[0] in and word_clk, word[31] to word[0] out.
module sampler_cosim (
  input  wire [3:0]  control,
  input  wire [31:0] q,
  output wire        word_clk,
  output wire [31:0] word
);

  sampler_ctrl logic_core (
    .rst_n    (control[3]),
    .tap23    (control[2]),
    .tap15    (control[1]),
    .tap7     (control[0]),
    .q        (q),
    .word     (word),
    .word_clk (word_clk)
  );

endmodule
