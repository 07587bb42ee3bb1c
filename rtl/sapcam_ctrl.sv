// Sapcam controller: request qualifiers, input latches, the training sequencer and the self-test.
`timescale 1ns/1ps

module sapcam_ctrl #(
  parameter int PERIOD       = 1250,  // cycles from one training start to the next, at least 4 + 2 * PHASE_CYCLES
  parameter int PHASE_CYCLES = 20     // TRAIN cycles in each of phase A and phase B
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        search,
  input  logic        write,
  input  logic        train_off,
  input  logic        test_ref,
  input  logic        bist_start,
  input  logic [15:0] key,
  input  logic [15:0] kmask,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic [15:0] wmask,
  input  logic [15:0] match,
  output logic        ready,
  output logic        sclk,
  output logic        wclk,
  output logic        tstrobe,
  output logic        chg,
  output logic        park,
  output logic        dis,
  output logic        pha,
  output logic        phb,
  output logic        test_en,
  output logic        bist_done,
  output logic        bist_pass,
  output logic [15:0] key_l,
  output logic [15:0] kmask_l,
  output logic [3:0]  addr_l,
  output logic [15:0] wdata_l,
  output logic [15:0] wmask_l
);

  localparam int DISCHARGE_CYCLES = 2;
  localparam int TRAIN_END        = DISCHARGE_CYCLES + 2 * PHASE_CYCLES;
  localparam int COUNT_BITS       = $clog2(PERIOD);

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // SELF-TEST
  logic        train_idle;   // no training in this cycle or the next
  logic        bist_active, bist_active_next, bist_search, bist_write;
  logic [15:0] bist_key, bist_kmask, bist_wdata, bist_wmask;
  logic [3:0]  bist_addr;

  sapcam_bist bist (
    .clk         (clk),
    .reset_n     (reset_n),
    .start       (bist_start),
    .ready       (train_idle),
    .match       (match),
    .active      (bist_active),
    .active_next (bist_active_next),
    .search      (bist_search),
    .write       (bist_write),
    .key         (bist_key),
    .kmask       (bist_kmask),
    .addr        (bist_addr),
    .wdata       (bist_wdata),
    .wmask       (bist_wmask),
    .done        (bist_done),
    .pass        (bist_pass)
  );

  // INPUT LATCHES
  logic search_take, write_take;   // request qualifiers for the coming high phase
  logic train_off_l, test_ref_l;

  always_latch
    if (!clk) begin
      key_l   = bist_active ? bist_key   : key;
      kmask_l = bist_active ? bist_kmask : kmask;
      addr_l  = bist_active ? bist_addr  : addr;
      wdata_l = bist_active ? bist_wdata : wdata;
      wmask_l = bist_active ? bist_wmask : wmask;
    end

  // A request is qualified by the READY of the cycle it was set up in, so one that meets
  // the edge where READY falls is still served, and none is both taken and dropped. READY
  // equals TRAIN_IDLE outside self-test, and the self-test's requests replace the host's.
  always_latch
    if (!reset_n) begin
      search_take = 1'b0;
      write_take  = 1'b0;
      train_off_l = 1'b0;
      test_ref_l  = 1'b0;
    end else if (!clk) begin
      search_take = (bist_active ? bist_search : search & ~write) & train_idle;
      write_take  = (bist_active ? bist_write : write) & train_idle;
      train_off_l = train_off;
      test_ref_l  = test_ref;
    end

  // TRAINING SEQUENCER
  logic [COUNT_BITS-1:0] cycle, cycle_next;   // cycles since the last training began
  logic                  skip_train;          // TRAIN_OFF sampled as the training begins
  logic                  discharge_next, train_next, train_after_next;
  logic                  chg_en, tstrobe_en;
  logic                  train_idle_next;

  assign cycle_next = (cycle == COUNT_BITS'(PERIOD - 1)) ? '0 : cycle + 1'b1;

  assign discharge_next   = cycle_next < COUNT_BITS'(DISCHARGE_CYCLES);
  assign train_next       = ~skip_train & ~discharge_next & (cycle_next < COUNT_BITS'(TRAIN_END));
  assign train_after_next = ~skip_train & (cycle_next >= COUNT_BITS'(DISCHARGE_CYCLES - 1))
                          & (cycle_next < COUNT_BITS'(TRAIN_END - 1));
  assign train_idle_next  = ~discharge_next & ~train_next & (cycle_next != COUNT_BITS'(PERIOD - 1));

  // The sequencer idles in the cycle before a training while reset is held, so the
  // first DISCHARGE follows the release directly.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cycle      <= COUNT_BITS'(PERIOD - 1);
      skip_train <= 1'b0;
      ready      <= 1'b0;
      train_idle <= 1'b0;
      dis        <= 1'b1;
      park       <= 1'b1;
      pha        <= 1'b0;
      phb        <= 1'b0;
      chg_en     <= 1'b0;
      test_en    <= 1'b0;
    end else begin
      cycle <= cycle_next;
      if (cycle_next == '0) skip_train <= train_off_l;
      ready      <= train_idle_next & ~bist_active_next;
      train_idle <= train_idle_next;
      dis        <= discharge_next;
      park       <= ~(train_next | train_after_next);
      pha        <= train_next & (cycle_next < COUNT_BITS'(DISCHARGE_CYCLES + PHASE_CYCLES));
      phb        <= train_next & (cycle_next >= COUNT_BITS'(DISCHARGE_CYCLES + PHASE_CYCLES));
      chg_en     <= train_after_next;
      // The self-test's first request is taken one edge after it starts, so TEST_EN falls one cycle
      // after READY, as it does before a training, and a search taken as READY falls sees VREF_EXT.
      // It rises again with READY at the self-test's end, so the host's first search after it sees
      // REF settled at VREF_EXT.
      test_en    <= test_ref_l & ~discharge_next & ~train_next & ~(bist_active & bist_active_next);
    end

  // STROBES
  // Every strobe enable is settled before the clock phase that it gates: the high-phase
  // enables sit in latches that close at the rising edge, and CHG_EN changes only while CLK is high.
  always_latch
    if (!reset_n)  tstrobe_en = 1'b0;
    else if (!clk) tstrobe_en = chg_en;

  assign sclk    = search_take & clk;
  assign wclk    = write_take & clk;
  assign tstrobe = tstrobe_en & clk;
  assign chg     = chg_en & ~clk;

endmodule
