// Offset bench host with search traffic: the sampled row matches and misses in turn until the trip search.
`timescale 1ns/1ps

module offset_traffic_host #(
  parameter int PERIOD   = 1600,
  parameter int TRIP_ON  = 1300,
  parameter int TRIP_OFF = 1326,
  parameter int BITS     = 9,
  parameter int SETTLE   = 2,
  parameter bit TRAFFIC  = 1'b1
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

  offset_host #(.PERIOD(PERIOD), .TRIP_ON(TRIP_ON), .TRIP_OFF(TRIP_OFF), .BITS(BITS), .SETTLE(SETTLE),
                .TRAFFIC(TRAFFIC)) host (.*);

  // SAMPLED ROW
  // The row misses on odd cycles and matches on even ones while the host searches in normal mode. MISS is the
  // row's search line, raised with SCLK in a missing search. Its enable is set in the low phase before the
  // cycle, because one set at the rising edge would glitch with SCLK.
  int cycle = -1;
  always @(posedge clk) cycle <= cycle + 1;

  logic miss_en = 1'b0;
  always @(negedge clk) miss_en <= TRAFFIC && cycle + 1 < TRIP_ON - SETTLE - 1 && (cycle + 1) % 2 == 1;
  assign miss = sclk & miss_en;

endmodule
