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

  localparam logic [BITS-1:0] MIDDLE = 1 << (BITS - 1);

  // CONTROLLER
  logic unused_ready, unused_wclk, unused_bist_done, unused_bist_pass;
  logic [15:0] unused_key, unused_kmask, unused_wdata, unused_wmask;
  logic [3:0]  unused_addr;

  sapcam_ctrl #(.PERIOD(PERIOD), .PHASE_CYCLES(20)) controller (
    .clk, .rst_n, .search(1'b1), .write(1'b0), .train_off, .test_ref(1'b0), .bist_start(1'b0),
    .key('0), .kmask('1), .addr('0), .wdata('0), .wmask('0), .match('0),
    .ready(unused_ready), .sclk, .wclk(unused_wclk), .tstrobe, .chg, .park, .dis, .pha, .phb, .test_en,
    .bist_done(unused_bist_done), .bist_pass(unused_bist_pass),
    .key_l(unused_key), .kmask_l(unused_kmask), .addr_l(unused_addr), .wdata_l(unused_wdata),
    .wmask_l(unused_wmask)
  );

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

  // DECISIONS
  // OUTB falls on a match and OUT on a miss; each strobe is read over its whole high phase.
  logic out_fell = 1'b0, outb_fell = 1'b0;
  always @(posedge clk) begin
    out_fell  = 1'b0;
    outb_fell = 1'b0;
  end
  always @(negedge out)  if (clk) out_fell  = 1'b1;
  always @(negedge outb) if (clk) outb_fell = 1'b1;

  // TRIP SEARCH
  // Each search starts at the middle code and sets one bit a strobe, highest first. A higher code is a
  // stronger miss, so a miss clears the bit under test. An unresolved strobe lies at the trip itself and is
  // taken as a miss.
  int step;
  always_comb begin
    step = -1;
    if (cycle >= TRIP_ON && cycle < TRIP_ON + BITS) step = cycle - TRIP_ON;
    if (cycle >= TRIP_OFF && cycle < TRIP_OFF + BITS) step = cycle - TRIP_OFF;
  end

  initial begin
    code = MIDDLE;
    measuring = 1'b0;
  end

  always @(posedge clk) measuring <= in_search(cycle + 1);

  always @(negedge clk)
    if (step >= 0) begin
      if (out_fell || !outb_fell) code[BITS - 1 - step] <= 1'b0;
      if (step < BITS - 1) code[BITS - 2 - step] <= 1'b1;
    end else begin
      code <= MIDDLE;
    end

endmodule
