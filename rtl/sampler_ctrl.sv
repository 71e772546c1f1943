// Slicer bank retiming

module sampler_ctrl (
  input  logic        rst_n,
  input  logic        tap7,
  input  logic        tap15,
  input  logic        tap23,
  input  logic [31:0] q,
  output logic [31:0] word,
  output logic        word_clk
);

  logic [15:0] early_half;
  logic [15:0] late_half;
  logic        early_valid;

  // Each half is taken at least a quarter period after its last slicer decided and before its first
  // slicer decides again, so no register samples a latch output that is still resolving.

  // Capture slicers 0 to 15
  always_ff @(posedge tap23 or negedge rst_n) begin
    if (!rst_n) begin
      early_half  <= '0;
      early_valid <= 1'b0;
    end else begin
      early_half  <= q[15:0];
      early_valid <= 1'b1;
    end
  end

  // Capture slicers 16 to 31 in the next period
  // A release between tap 23 and tap 7 would otherwise pair a cleared early half with a live late
  // half, so the late half stays clear until its period's early half has been taken.
  always_ff @(posedge tap7 or negedge rst_n) begin
    if (!rst_n)           late_half <= '0;
    else if (early_valid) late_half <= q[31:16];
  end

  // Load both halves
  always_ff @(posedge tap15 or negedge rst_n) begin
    if (!rst_n) word <= '0;
    else        word <= {late_half, early_half};
  end

  // Word changes on this edge, so a reader must not take word on the same rising edge.
  assign word_clk = tap15;

endmodule
