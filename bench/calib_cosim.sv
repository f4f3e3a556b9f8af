// ---------------------------------------------------------------------------
// calib_cosim.sv  calibration controller packed for ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module calib_cosim (
  // d_cosim puts its first node on the top bit of each vector
  input  wire [16:0] in_bits,   // {clk, host_cen, host_wen, host_a[9:0], host_d[1:0], q_int[1:0]}
  output wire [19:0] out_bits   // {slice_cen, slice_wen, slice_a[9:0], slice_d[1:0], trim[2:0], margin_en, margin_sign, ready}
);

  // An analog clock between the bridge thresholds arrives as x, and 0 to x to
  // 1 counts as two rising edges in Verilog. Hold the last known level so that
  // every clock edge clocks the controller once.
  reg clk = 1'b0;

  always @(in_bits[16])
    if (in_bits[16] === 1'b0 || in_bits[16] === 1'b1)
      clk = in_bits[16];

  calib_ctrl #(.WIDTH(2)) ctrl (
    .clk         (clk),
    .host_cen    (in_bits[15]),
    .host_wen    (in_bits[14]),
    .host_a      (in_bits[13:4]),
    .host_d      (in_bits[3:2]),
    .q_int       (in_bits[1:0]),
    .slice_cen   (out_bits[19]),
    .slice_wen   (out_bits[18]),
    .slice_a     (out_bits[17:8]),
    .slice_d     (out_bits[7:6]),
    .trim        (out_bits[5:3]),
    .margin_en   (out_bits[2]),
    .margin_sign (out_bits[1]),
    .ready       (out_bits[0])
  );

endmodule
