`timescale 1ns/1ps

// Reset test of the trim logic

module reset_test;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [23:0] count = 24'hfffc18;
  logic sample;
  logic heat;
  logic [5:0] code;
  logic done;
  bit checking = 1'b0;
  int failures = 0;

  tnull_trim trim (.*);

  // Run the 20 MHz clock
  always #25 clk = ~clk;

  // Check the outputs at every clock edge
  // Reduce the outputs with XOR rather than $isunknown, which Icarus 13 gets
  // wrong on a concatenation.
  always @(posedge clk or negedge clk)
    if (checking && (^{code, sample, heat, done}) === 1'bx) begin
      $display("FAIL at %0d ns: code %b sample %b heat %b done %b", $time, code, sample, heat, done);
      failures++;
    end

  initial begin
    $display("reset test: asserting reset");
    #10 rst_n = 1'b0;
    checking = 1'b1;
    repeat (8) @(posedge clk);

    $display("reset test: releasing reset with start low");
    @(negedge clk) rst_n = 1'b1;
    repeat (16) @(posedge clk);

    #1;
    $display("reset test: %0d failures", failures);
    if (failures != 0) $fatal(1, "FAIL: outputs unknown after reset");
    $finish;
  end

endmodule
