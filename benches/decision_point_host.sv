// Decision-point bench host: the controller searching every cycle in normal mode, and a tester's search of the miss strength for the slice's trip.
`timescale 1ns/1ps

module decision_point_host #(
  parameter int PERIOD   = 1600,
  parameter int TRIP_ON  = 300,   // first strobe of the search after training
  parameter int TRIP_OFF = 326,   // first strobe of the search with TRAIN_OFF
  parameter int BITS     = 9
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            train_off,
  input  logic            out,
  input  logic            outb,
  output logic            sclk,
  output logic            tstrobe,
  output logic            chg,
  output logic            park,
  output logic            dis,
  output logic            pha,
  output logic            phb,
  output logic            test_en,
  output logic            measuring,
  output logic            miss,
  output logic [BITS-1:0] code
);

  // CONTROLLER
  searching_controller #(.PERIOD(PERIOD)) controller (.clk, .rst_n, .train_off, .test_ref(1'b0), .sclk, .tstrobe,
    .chg, .park, .dis, .pha, .phb, .test_en);

  // CYCLE COUNT
  // Cycle k has CLK high from its rising edge; the count starts with the first edge and ignores reset.
  int cycle = -1;
  always @(posedge clk) cycle <= cycle + 1;

  function automatic logic in_search(int at);
    return (at >= TRIP_ON && at < TRIP_ON + BITS) || (at >= TRIP_OFF && at < TRIP_OFF + BITS);
  endfunction

  // SAMPLED ROW
  // Outside the trip searches the row misses on odd cycles and matches on even ones; in a trip strobe its
  // search line rises to the level that the code sets. The enable is set in the low phase before the cycle,
  // because one set at the rising edge would glitch with SCLK.
  logic miss_en = 1'b0;
  always @(negedge clk) miss_en <= in_search(cycle + 1) || (cycle + 1) % 2 == 1;
  assign miss = sclk & miss_en;

  // TRIP SEARCH
  // A higher code is a stronger miss, so the tester's search (a miss clears the bit under test) converges on the
  // weakest miss that the slice still reads as one.
  trip_search #(.TRIP_ON(TRIP_ON), .TRIP_OFF(TRIP_OFF), .BITS(BITS)) tester (.clk, .out, .outb, .measuring, .code);

endmodule
