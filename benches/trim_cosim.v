// Co-simulation wrapper for trim_ctrl

module trim_cosim (
  input  wire [23:0] din,
  output wire [23:0] dout
);

  trim_ctrl logic_core (
    .tclk     (din[23]),
    .rst_n    (din[22]),
    .test_en  (din[21]),
    .cmp      (din[20]),
    .en       (din[19]),
    .load     (din[18]),
    .code1_in (din[17:12]),
    .code2_in (din[11:6]),
    .gain1    (din[5:3]),
    .gain2    (din[2:0]),
    .g1       (dout[23:21]),
    .g2       (dout[20:18]),
    .code1    (dout[17:12]),
    .code2    (dout[11:6]),
    .tap1_en  (dout[5]),
    .tap2_en  (dout[4]),
    .obs_en   (dout[3]),
    .swap     (dout[2]),
    .done     (dout[1]),
    .stage_en (dout[0])
  );

endmodule
