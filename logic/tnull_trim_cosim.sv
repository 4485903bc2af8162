`timescale 1ns/1ps

// Trim logic for d_cosim

module tnull_trim_cosim (
  input  logic [26:0] in,
  output logic [8:0]  out
);

  tnull_trim trim (
    .clk(in[26]),
    .rst_n(in[25]),
    .start(in[24]),
    .count(in[23:0]),
    .sample(out[6]),
    .heat(out[7]),
    .code(out[5:0]),
    .done(out[8])
  );

  // Report each gate's count as the logic takes it
  always @(posedge in[26])
    if (trim.state == trim.READ && trim.span_end)
      $display("tnull_trim: code %0d, %s gate %0d counts", out[5:0], out[7] ? "warm" : "room", trim.gate);

endmodule
