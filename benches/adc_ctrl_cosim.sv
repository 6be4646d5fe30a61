`timescale 1ns / 1ps

// d_cosim takes one input and one output vector; the first net listed on the instance is bit 0
module adc_ctrl_cosim (
    input  logic [0:6]  din,
    output logic [0:14] dout
);

  logic [9:0] code;

  adc_ctrl controller (
      .CLK      (din[0]),
      .RST_N    (din[1]),
      .START    (din[2]),
      .HI_A     (din[3]),
      .LO_A     (din[4]),
      .HI_B     (din[5]),
      .LO_B     (din[6]),
      .BIAS_EN  (dout[0]),
      .AMP_EN   (dout[1]),
      .CLK_EN   (dout[2]),
      .SAMPLE_IN(dout[3]),
      .DONE     (dout[4]),
      .DOUT     (code)
  );

  assign dout[5:14] = code;

endmodule
