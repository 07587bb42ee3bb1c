// Sapcam controller reset test: every output bit is known from reset on, through a training and a self-test.
`timescale 1ns/1ps

module sapcam_reset_tb;

  parameter int PERIOD       = 40;
  parameter int PHASE_CYCLES = 3;

  localparam realtime CLOCK_PERIOD  = 8ns;
  localparam int      RESET_CYCLES  = 4;
  localparam int      SAMPLE_CYCLES = 2 * PERIOD + 200;

  // DUT
  logic        clk = 1'b0, rst_n = 1'b1;
  logic        search = 1'b0, write = 1'b0, train_off = 1'b0, test_ref = 1'b0, bist_start = 1'b0;
  logic [15:0] key = '0, kmask = '0, wdata = '0, wmask = '0;
  logic [3:0]  addr = '0;
  logic [15:0] match, key_l, kmask_l, wdata_l, wmask_l;
  logic [3:0]  addr_l;
  logic        ready, sclk, wclk, tstrobe, chg, park, dis, pha, phb, test_en, bist_done, bist_pass;

  sapcam_ctrl #(.PERIOD(PERIOD), .PHASE_CYCLES(PHASE_CYCLES)) dut (.*);

  tcam_model array (
    .rst_n (rst_n),
    .sclk  (sclk),
    .wclk  (wclk),
    .key   (key_l),
    .kmask (kmask_l),
    .addr  (addr_l),
    .wdata (wdata_l),
    .wmask (wmask_l),
    .match (match)
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // SAMPLING
  // Every output bit is sampled just after each clock edge, from the first edge in reset on.
  logic [79:0]  outputs;
  int           unknown_outputs = 0;
  int           samples = 0;
  logic         sampling = 1'b0;

  assign outputs = {ready, sclk, wclk, tstrobe, chg, park, dis, pha, phb, test_en, bist_done, bist_pass,
                    key_l, kmask_l, addr_l, wdata_l, wmask_l};

  always @(clk) begin
    #0.5ns;
    if (sampling) begin
      samples++;
      for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
        if ($isunknown(outputs[bit_index])) unknown_outputs++;
      if ($isunknown(outputs) && unknown_outputs < 20)
        $display("unknown output bits at %0.1f ns: %b", $realtime, outputs);
    end
  end

  initial begin
    #1ns rst_n = 1'b0;
    @(posedge clk);
    sampling = 1'b1;
    repeat (RESET_CYCLES) @(posedge clk);
    #1ns rst_n = 1'b1;

    // a request and a self-test once the first training is over
    repeat (PERIOD / 2 + 2 * PHASE_CYCLES) @(posedge clk);
    #1ns search = 1'b1;
    @(posedge clk);
    #1ns search = 1'b0;
    bist_start = 1'b1;
    @(posedge clk);
    #1ns bist_start = 1'b0;
    repeat (SAMPLE_CYCLES) @(posedge clk);

    $display("reset samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
