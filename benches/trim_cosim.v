// Co-simulation wrapper for trim_ctrl

module trim_cosim (
  input  wire [22:0] din,
  output wire [22:0] dout
);

  trim_ctrl logic_core (
    .tclk     (din[22]),
    .rst_n    (din[21]),
    .test_en  (din[20]),
    .cmp      (din[19]),
    .load     (din[18]),
    .code1_in (din[17:12]),
    .code2_in (din[11:6]),
    .gain1    (din[5:3]),
    .gain2    (din[2:0]),
    .g1       (dout[22:20]),
    .g2       (dout[19:17]),
    .code1    (dout[16:11]),
    .code2    (dout[10:5]),
    .tap1_en  (dout[4]),
    .tap2_en  (dout[3]),
    .obs_en   (dout[2]),
    .swap     (dout[1]),
    .done     (dout[0])
  );

endmodule
