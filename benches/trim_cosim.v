// Co-simulation wrapper for trim_ctrl

module trim_cosim (
  input  wire [22:0] din,
  output wire [21:0] dout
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
    .g1       (dout[21:19]),
    .g2       (dout[18:16]),
    .code1    (dout[15:10]),
    .code2    (dout[9:4]),
    .tap1_en  (dout[3]),
    .tap2_en  (dout[2]),
    .obs_en   (dout[1]),
    .done     (dout[0])
  );

endmodule
