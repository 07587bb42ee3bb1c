// Offset bench host: the controller searching every cycle, and the tester's successive-approximation search of
// VREF_EXT in test mode for the slice's trip point.
`timescale 1ns/1ps

module offset_host #(
  parameter int PERIOD   = 1600,
  parameter int TRIP_ON  = 1300,  // first strobe of the search after training
  parameter int TRIP_OFF = 1326,  // first strobe of the search with TRAIN_OFF
  parameter int BITS     = 9,
  parameter int SETTLE   = 2,     // test-mode cycles before the first trip search, for REF to reach VREF_EXT
  parameter bit TRAFFIC  = 1'b0   // normal-mode searches until then, else test mode throughout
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
  output logic [BITS-1:0] code
);

  // CONTROLLER
  logic test_ref = !TRAFFIC;
  searching_controller #(.PERIOD(PERIOD)) controller (.clk, .rst_n, .train_off, .test_ref, .sclk, .tstrobe, .chg,
    .park, .dis, .pha, .phb, .test_en);

  // CYCLE COUNT
  // Cycle k has CLK high from its rising edge; the count starts with the first edge and ignores reset.
  int cycle = -1;
  always @(posedge clk) cycle <= cycle + 1;

  // TEST MODE
  // With TRAFFIC the host searches in normal mode until shortly before the trip search.
  always @(posedge clk) test_ref <= !TRAFFIC || cycle + 1 >= TRIP_ON - SETTLE - 1;

  // TRIP SEARCH
  // Searches VREF_EXT, which rests at VDD between searches.
  trip_search #(.TRIP_ON(TRIP_ON), .TRIP_OFF(TRIP_OFF), .BITS(BITS)) tester (.clk, .out, .outb, .measuring, .code);

endmodule
