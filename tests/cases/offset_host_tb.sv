// Testbench of the offset bench's host: a comparator with a set trip in place of the slice.
`timescale 1ns/1ps

module offset_host_tb;
  parameter real TRIP_MV = 7.3;
  parameter bit  SWAPPED = 1'b0;  // OUT and OUTB exchanged, as a miswired bench would have them
  parameter bit  SILENT  = 1'b0;  // neither side ever falls

  logic clk = 1'b0, rst_n = 1'b0, train_off = 1'b0;
  logic out = 1'b1, outb = 1'b1;
  logic sclk, tstrobe, chg, park, dis, pha, phb, test_en, measuring;
  logic [8:0] code;

  offset_host #(.PERIOD(1600), .TRIP_ON(70), .TRIP_OFF(90)) host (.*);

  always #4 clk = ~clk;
  initial #18 rst_n = 1'b1;

  // COMPARATOR
  // A match (REF below ML by more than the trip) pulls OUTB low for the high phase, a miss pulls OUT low.
  real level_mv;
  always @(posedge clk) begin
    level_mv = (real'(code) - 256.0) * 0.5;
    #0.8;
    if (sclk && !SILENT) begin
      if ((level_mv < TRIP_MV) ^ SWAPPED) outb = 1'b0;
      else out = 1'b0;
    end
  end
  always @(negedge clk) begin
    out = 1'b1;
    outb = 1'b1;
  end

  // RESULT
  int cycle = -1;
  always @(posedge clk) begin
    cycle = cycle + 1;
    if (cycle == 70 + 9) $display("final_code = %0d", code);
    if (cycle == 100) $finish;
  end
endmodule
