// Testbench of the offset bench's host: a comparator with a set trip in place of the slice.
`timescale 1ns/1ps

module offset_host_tb;
  parameter real TRIP_MV = 7.3;
  parameter bit  SWAPPED = 1'b0;  // OUT and OUTB exchanged, as a miswired bench would have them
  parameter bit  SILENT  = 1'b0;  // neither side ever falls
  parameter bit  TRAFFIC = 1'b1;

  logic clk = 1'b0, rst_n = 1'b0, train_off = 1'b0;
  logic out = 1'b1, outb = 1'b1;
  logic sclk, tstrobe, chg, park, dis, pha, phb, test_en, measuring, miss;
  logic [8:0] code;
  int cycle = -1;

  offset_traffic_host #(.PERIOD(1600), .TRIP_ON(70), .TRIP_OFF(90), .TRAFFIC(TRAFFIC)) host (.*);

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

  // TRAFFIC
  // Counted from the end of the first training to three cycles before the trip search.
  int searches = 0, test_searches = 0, misses = 0, test_misses = 0, trips_in_test = 0;
  always @(posedge sclk) if (cycle >= 45 && cycle < 67) begin
    searches++;
    if (test_en) test_searches++;
  end
  always @(posedge miss) begin
    if (cycle >= 45 && cycle < 67) misses++;
    if (test_en) test_misses++;
  end
  always @(posedge clk) #1 if (measuring && sclk && test_en) trips_in_test++;

  // RESULT
  always @(posedge clk) begin
    cycle = cycle + 1;
    if (cycle == 70 + 9) $display("final_code = %0d", code);
    if (cycle == 100) begin
      $display("hold_searches = %0d", searches);
      $display("hold_test_searches = %0d", test_searches);
      $display("hold_misses = %0d", misses);
      $display("test_misses = %0d", test_misses);
      $display("trips_in_test = %0d", trips_in_test);
      $finish;
    end
  end
endmodule
