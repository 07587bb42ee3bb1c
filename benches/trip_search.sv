// The parts that the offset bench's hosts share: the controller searching every cycle, and a tester's
// successive-approximation trip search read from the slice's two outputs.
`timescale 1ns/1ps

// The controller with a search requested every cycle, every key bit masked and its other requests held off.
module searching_controller #(
  parameter int PERIOD = 1600
) (
  input  logic clk,
  input  logic rst_n,
  input  logic train_off,
  input  logic test_ref,
  output logic sclk,
  output logic tstrobe,
  output logic chg,
  output logic park,
  output logic dis,
  output logic pha,
  output logic phb,
  output logic test_en
);

  logic unused_ready, unused_wclk, unused_bist_done, unused_bist_pass;
  logic [15:0] unused_key, unused_kmask, unused_wdata, unused_wmask;
  logic [3:0]  unused_addr;

  sapcam_ctrl #(.PERIOD(PERIOD), .PHASE_CYCLES(20)) controller (
    .clk, .rst_n, .search(1'b1), .write(1'b0), .train_off, .test_ref, .bist_start(1'b0),
    .key('0), .kmask('1), .addr('0), .wdata('0), .wmask('0), .match('0),
    .ready(unused_ready), .sclk, .wclk(unused_wclk), .tstrobe, .chg, .park, .dis, .pha, .phb, .test_en,
    .bist_done(unused_bist_done), .bist_pass(unused_bist_pass),
    .key_l(unused_key), .kmask_l(unused_kmask), .addr_l(unused_addr), .wdata_l(unused_wdata),
    .wmask_l(unused_wmask)
  );

endmodule

// Two trip searches of BITS strobes from cycles TRIP_ON and TRIP_OFF. Each starts at the middle code and sets
// one bit a strobe, highest first; a miss clears the bit under test. An unresolved strobe lies at the trip
// itself and is taken as a miss. Between searches the code rests at the middle. MEASURING is high over the
// cycles of each search. Cycle k has CLK high from its rising edge; the count starts with the first edge and
// ignores reset.
module trip_search #(
  parameter int TRIP_ON  = 1300,
  parameter int TRIP_OFF = 1326,
  parameter int BITS     = 9
) (
  input  logic            clk,
  input  logic            out,
  input  logic            outb,
  output logic            measuring,
  output logic [BITS-1:0] code
);

  localparam logic [BITS-1:0] MIDDLE = 1 << (BITS - 1);

  int cycle = -1;
  always @(posedge clk) cycle <= cycle + 1;

  // DECISIONS
  // OUTB falls on a match and OUT on a miss; each strobe is read over its whole high phase.
  logic out_fell = 1'b0, outb_fell = 1'b0;
  always @(posedge clk) begin
    out_fell  = 1'b0;
    outb_fell = 1'b0;
  end
  always @(negedge out)  if (clk) out_fell  = 1'b1;
  always @(negedge outb) if (clk) outb_fell = 1'b1;

  // SEARCH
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

  always @(posedge clk) measuring <= (cycle + 1 >= TRIP_ON && cycle + 1 < TRIP_ON + BITS)
                                   || (cycle + 1 >= TRIP_OFF && cycle + 1 < TRIP_OFF + BITS);

  always @(negedge clk)
    if (step >= 0) begin
      if (out_fell || !outb_fell) code[BITS - 1 - step] <= 1'b0;
      if (step < BITS - 1) code[BITS - 2 - step] <= 1'b1;
    end else begin
      code <= MIDDLE;
    end

endmodule
