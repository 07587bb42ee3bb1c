// Sapcam controller and self-test bench around the behavioural array.
`timescale 1ns/1ps

module sapcam_tb;

  import tcam_defects::*;

  parameter int PERIOD       = 40;
  parameter int PHASE_CYCLES = 3;

  localparam realtime CLOCK_PERIOD = 8ns;
  localparam int      TRAIN_CYCLES = 2 + 2 * PHASE_CYCLES;   // DISCHARGE and TRAIN
  localparam int      BIST_CYCLES  = 2000;                   // bound on one self-test
  localparam int      MAX_PRINTED  = 40;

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

  // FAILURES
  int failures = 0;

  function automatic void fail(string what);
    failures++;
    if (failures <= MAX_PRINTED) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endfunction

  // REFERENCE TCAM
  logic [15:0] table_value [16];
  logic [15:0] table_mask  [16];
  logic        table_valid = 1'b0;

  function automatic logic [15:0] reference_match(logic [15:0] search_key, logic [15:0] search_kmask);
    logic [15:0] vector;
    for (int row = 0; row < 16; row++)
      vector[row] = &(search_kmask | table_mask[row] | ~(search_key ^ table_value[row]));
    return vector;
  endfunction

  // SELF-TEST PATTERN
  // The pattern and its keys, written out independently of the RTL's functions.
  function automatic logic [15:0] pattern_value(int entry);
    logic [3:0] index = 4'(entry);
    return {~index, index, ~index, index};
  endfunction

  function automatic logic [15:0] pattern_mask(int entry);
    return 16'(1) << ((entry + 8) % 16);
  endfunction

  function automatic logic [15:0] pattern_kmask(int entry, int kind);
    if (kind != 2) return 16'h0000;
    return (entry % 2 == 1) ? 16'h3333 : 16'hcccc;
  endfunction

  function automatic logic [15:0] pattern_key(int entry, int kind);
    case (kind)
      0:       return pattern_value(entry) ^ pattern_mask(entry);
      1:       return pattern_value(entry) ^ (16'(1) << entry);
      default: return pattern_value(entry) ^ pattern_kmask(entry, kind);
    endcase
  endfunction

  // SELF-TEST ORDER
  // Sixteen writes of X, two searches; sixteen writes of zeros, sixteen searches with a walking one;
  // sixteen writes of ones, sixteen with a walking zero; then the pattern's 16 writes and 48 searches.
  localparam int BIST_WRITES   = 64;
  localparam int BIST_SEARCHES = 82;

  function automatic int searches_before_writes(int phase);
    case (phase)
      0:       return 0;
      1:       return 2;
      2:       return 18;
      default: return 34;
    endcase
  endfunction

  function automatic int search_phase(int index);
    if (index < 2) return 0;
    if (index < 18) return 1;
    if (index < 34) return 2;
    return 3;
  endfunction

  function automatic logic [31:0] bist_write_data(int index);
    logic [15:0] value, mask;
    case (index / 16)
      0:       begin value = 16'h0000; mask = 16'hffff; end
      1:       begin value = 16'h0000; mask = 16'h0000; end
      2:       begin value = 16'hffff; mask = 16'h0000; end
      default: begin value = pattern_value(index % 16); mask = pattern_mask(index % 16); end
    endcase
    return {value, mask};
  endfunction

  function automatic logic [31:0] bist_search_key(int index);
    logic [15:0] search_key, search_kmask;
    search_kmask = 16'h0000;
    case (search_phase(index))
      0:       search_key = (index == 1) ? 16'hffff : 16'h0000;
      1:       search_key = 16'(1) << (index - 2);
      2:       search_key = ~(16'(1) << (index - 18));
      default: begin
        search_key   = pattern_key((index - 34) / 3, (index - 34) % 3);
        search_kmask = pattern_kmask((index - 34) / 3, (index - 34) % 3);
      end
    endcase
    return {search_key, search_kmask};
  endfunction

  // TRAINING SCHEDULE
  // The first PHA after reset fixes the cycle count, and from then on every cycle is held to the
  // schedule. Cycle c of a period is DISCHARGE below 2 and TRAIN below TRAIN_CYCLES, and READY is
  // low in its last cycle.
  int   cycle_index = -1;
  int   trainings = 0;
  int   edges_after_release = -1;
  logic bist_requested = 1'b0;
  logic bist_running = 1'b0;       // from the edge that takes BIST_START to the edge that raises BIST_DONE
  logic bist_running_last = 1'b0;
  logic test_ref_held = 1'b0;      // TEST_REF high in the last two cycles
  logic test_ref_last = 1'b0;

  function automatic void update_schedule();
    if (edges_after_release >= 0) edges_after_release++;
    if (cycle_index >= 0) cycle_index = (cycle_index + 1) % PERIOD;
    else if (pha === 1'b1) cycle_index = 2;
    if (cycle_index < 0 && edges_after_release > 6) begin
      fail("no training after reset");
      edges_after_release = -1;
    end
    if (cycle_index == 0) trainings++;

    bist_running_last = bist_running;
    if (bist_requested) bist_running = 1'b1;
    bist_requested = 1'b0;
    if (bist_running && bist_done === 1'b1) bist_running = 1'b0;
  endfunction

  function automatic void check_schedule();
    logic in_training, train_idle;
    if (cycle_index < 0) return;
    in_training = cycle_index < TRAIN_CYCLES;
    train_idle  = !in_training && cycle_index != PERIOD - 1;
    if (dis !== (cycle_index < 2))
      fail($sformatf("DIS %b in cycle %0d of the period", dis, cycle_index));
    if (pha !== (cycle_index >= 2 && cycle_index < 2 + PHASE_CYCLES))
      fail($sformatf("PHA %b in cycle %0d", pha, cycle_index));
    if (phb !== (cycle_index >= 2 + PHASE_CYCLES && in_training))
      fail($sformatf("PHB %b in cycle %0d", phb, cycle_index));
    if (tstrobe !== (pha | phb))
      fail($sformatf("TSTROBE %b in cycle %0d", tstrobe, cycle_index));
    if (ready !== (train_idle && !bist_running))
      fail($sformatf("READY %b in cycle %0d, self-test %b", ready, cycle_index, bist_running));
    if (in_training && (sclk !== 1'b0 || wclk !== 1'b0))
      fail($sformatf("request performed in training cycle %0d", cycle_index));
    if ((in_training || (bist_running_last && bist_running)) && test_en !== 1'b0)
      fail($sformatf("TEST_EN high in cycle %0d, self-test %b", cycle_index, bist_running));
    if (test_ref_held && !in_training && !(bist_running_last && bist_running) && test_en !== 1'b1)
      fail($sformatf("TEST_EN low in cycle %0d with TEST_REF high", cycle_index));
  endfunction

  // REQUEST SCOREBOARD
  // A host request set up in a cycle is taken at the next edge exactly when READY is high in that
  // cycle. Self-test requests are held to the pattern, in order.
  logic        ready_before = 1'b0, search_before = 1'b0, write_before = 1'b0, test_en_before = 1'b0;
  logic [15:0] key_before = '0, kmask_before = '0, wdata_before = '0, wmask_before = '0;
  logic [3:0]  addr_before = '0;
  logic        search_done = 1'b0;
  logic        match_checked = 1'b0;
  logic [15:0] match_expected, match_held = '0;   // the match latches clear at reset
  int          host_searches = 0, host_writes = 0;
  int          bist_writes = 0, bist_searches = 0;

  function automatic void check_requests();
    logic host_search, host_write, bist_search, bist_write;
    host_search   = search_before & ~write_before & ready_before;
    host_write    = write_before & ready_before;
    bist_search   = sclk === 1'b1 && !host_search && bist_running;
    bist_write    = wclk === 1'b1 && !host_write && bist_running;
    match_checked = 1'b0;
    search_done   = sclk === 1'b1;

    if (!bist_search && sclk !== host_search)
      fail($sformatf("SCLK %b for a host search %b with READY %b", sclk, search_before, ready_before));
    if (!bist_write && wclk !== host_write)
      fail($sformatf("WCLK %b for a host write %b with READY %b", wclk, write_before, ready_before));

    if (host_search) begin
      host_searches++;
      if (test_ref_held && test_en_before !== 1'b1)
        fail("test-mode search without the test gate on in the cycle before");
      if (key_l !== key_before || kmask_l !== kmask_before)
        fail($sformatf("search latched key %h mask %h for %h %h", key_l, kmask_l, key_before, kmask_before));
      match_expected = reference_match(key_before, kmask_before);
      match_checked  = table_valid;
    end

    if (host_write) begin
      host_writes++;
      if (addr_l !== addr_before || wdata_l !== wdata_before || wmask_l !== wmask_before)
        fail($sformatf("write latched %h %h %h for %h %h %h", addr_l, wdata_l, wmask_l,
                       addr_before, wdata_before, wmask_before));
      table_value[addr_before] = wdata_before;
      table_mask[addr_before]  = wmask_before;
      if (host_writes >= 16) table_valid = 1'b1;
    end

    if (bist_write) begin
      if (bist_writes >= BIST_WRITES || bist_searches != searches_before_writes(bist_writes / 16))
        fail("self-test write out of order");
      else if (addr_l !== 4'(bist_writes % 16) || {wdata_l, wmask_l} !== bist_write_data(bist_writes))
        fail($sformatf("self-test write %0d: %h %h %h", bist_writes, addr_l, wdata_l, wmask_l));
      table_value[addr_l] = wdata_l;
      table_mask[addr_l]  = wmask_l;
      bist_writes++;
    end

    if (bist_search) begin
      if (bist_searches >= BIST_SEARCHES || bist_writes != 16 * (search_phase(bist_searches) + 1))
        fail("self-test search out of order");
      else if ({key_l, kmask_l} !== bist_search_key(bist_searches))
        fail($sformatf("self-test search %0d: key %h mask %h", bist_searches, key_l, kmask_l));
      match_expected = reference_match(key_l, kmask_l);
      match_checked  = array.defect == NO_DEFECT;
      bist_searches++;
    end
  endfunction

  // Inputs and READY are sampled in the low phase, outputs just after the rising edge, and MATCH
  // late in the cycle, after the model's sense delay.
  always @(negedge clk) begin
    ready_before  = ready;
    test_en_before = test_en;
    search_before = search;
    write_before  = write;
    key_before    = key;
    kmask_before  = kmask;
    addr_before   = addr;
    wdata_before  = wdata;
    wmask_before  = wmask;
    test_ref_held = test_ref & test_ref_last;
    test_ref_last = test_ref;
    if (bist_start && !bist_running) bist_requested = 1'b1;

    #3ns;
    if (match_checked && match !== match_expected)
      fail($sformatf("MATCH %h, expected %h", match, match_expected));
    if (!search_done && match !== match_held)
      fail($sformatf("MATCH changed from %h to %h without a search", match_held, match));
    match_held = match;
  end

  always @(posedge clk) begin
    #0.5ns;
    update_schedule();
    check_schedule();
    check_requests();
  end

  // HOST
  // A request is set up after an edge and held until an edge with READY high before it.
  task automatic host_request(logic do_search, logic do_write, logic [15:0] new_key, logic [15:0] new_kmask,
                              logic [3:0] new_addr, logic [15:0] new_wdata, logic [15:0] new_wmask);
    logic was_ready;
    int   waited = 0;
    search = do_search;
    write  = do_write;
    key    = new_key;
    kmask  = new_kmask;
    addr   = new_addr;
    wdata  = new_wdata;
    wmask  = new_wmask;
    do begin
      @(negedge clk) was_ready = ready;
      @(posedge clk) #1ns;
      waited++;
    end while (!was_ready && waited < PERIOD + BIST_CYCLES);
    if (!was_ready) fail("host request never taken");
    search = 1'b0;
    write  = 1'b0;
  endtask

  task automatic next_cycle(int count = 1);
    repeat (count) @(posedge clk);
    #1ns;
  endtask

  task automatic wait_cycle_index(int index);
    int waited = 0;
    do begin
      next_cycle();
      waited++;
    end while (cycle_index != index && waited < 2 * PERIOD);
    if (cycle_index != index) fail($sformatf("cycle %0d of the period never came", index));
  endtask

  // RANDOM ENTRIES
  logic [31:0] random_state = 32'h2545f491;

  function automatic logic [15:0] random_word();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state[15:0];
  endfunction

  // SELF-TEST RUN
  task automatic run_self_test(logic expect_pass, string name);
    int cycles = 0;
    bist_writes   = 0;
    bist_searches = 0;
    bist_start = 1'b1;
    next_cycle();
    bist_start = 1'b0;
    while (bist_done !== 1'b1 || bist_running) begin
      next_cycle();
      cycles++;
      if (cycles > BIST_CYCLES) break;
    end
    if (bist_done !== 1'b1) fail($sformatf("%s: self-test never done", name));
    else if (bist_pass !== expect_pass)
      fail($sformatf("%s: BIST_PASS %b, expected %b", name, bist_pass, expect_pass));
    if (bist_writes != BIST_WRITES || bist_searches != BIST_SEARCHES)
      fail($sformatf("%s: self-test made %0d writes and %0d searches", name, bist_writes, bist_searches));
    $display("%s: self-test done after %0d cycles, BIST_PASS %b, %0d trainings so far", name, cycles,
             bist_pass, trainings);
    next_cycle(2);
    if (bist_done !== 1'b1 || bist_pass !== expect_pass) fail($sformatf("%s: self-test result not held", name));
  endtask

  // CASES
  initial begin
    logic [15:0] word;
    int          performed, edge_index;

    // reset
    #1ns rst_n = 1'b0;
    next_cycle(3);
    #1ns rst_n = 1'b1;
    edges_after_release = 0;
    wait_cycle_index(TRAIN_CYCLES);
    if (bist_done !== 1'b0 || bist_pass !== 1'b0) fail("self-test outputs high after reset");

    // normal writes and searches
    for (int entry = 0; entry < 16; entry++) begin
      word = random_word();
      host_request(1'b0, 1'b1, '0, '0, 4'(entry), random_word(), word & (word >> 3) & 16'h5555);
    end
    for (int count = 0; count < 64; count++) begin
      word = table_value[count % 16];
      case (count % 4)
        0: host_request(1'b1, 1'b0, word, '0, '0, '0, '0);
        1: host_request(1'b1, 1'b0, word ^ (16'(1) << (count % 16)), '0, '0, '0, '0);
        2: host_request(1'b1, 1'b0, random_word(), random_word() | random_word(), '0, '0, '0);
        3: host_request(1'b1, 1'b0, random_word(), '0, '0, '0, '0);
      endcase
    end
    // search and write together perform the write alone
    host_request(1'b1, 1'b1, 16'hffff, 16'hffff, 4'd3, 16'h1234, 16'h00f0);
    host_request(1'b1, 1'b0, 16'h1234, '0, '0, '0, '0);
    host_request(1'b1, 1'b0, 16'hffff, 16'hffff, '0, '0, '0);
    $display("normal: %0d host writes, %0d host searches, %0d trainings", host_writes, host_searches, trainings);

    // requests at each edge around a training start, once for one edge and once held
    for (int offset = -3; offset <= TRAIN_CYCLES + 1; offset++) begin
      edge_index = (offset + PERIOD) % PERIOD;
      wait_cycle_index((edge_index + PERIOD - 1) % PERIOD);
      search = 1'b1;
      key    = table_value[(offset + 16) % 16];
      kmask  = 16'h0000;
      next_cycle();
      search = 1'b0;

      wait_cycle_index((edge_index + PERIOD - 1) % PERIOD);
      performed = host_searches;
      host_request(1'b1, 1'b0, table_value[(offset + 17) % 16], 16'h0001, '0, '0, '0);
      next_cycle();
      if (host_searches != performed + 1)
        fail($sformatf("held request at training offset %0d performed %0d times", offset,
                       host_searches - performed));
    end
    $display("training edges: %0d host searches, %0d trainings", host_searches, trainings);

    // test-mode searches through a training
    test_ref = 1'b1;
    wait_cycle_index(PERIOD - 3);
    performed = host_searches;
    for (int count = 0; count < TRAIN_CYCLES + 6; count++) begin
      search = 1'b1;
      key    = 16'h0000;
      kmask  = 16'hffff;
      next_cycle();
      if (cycle_index == PERIOD - 1 && (sclk !== 1'b1 || test_en !== 1'b1))
        fail("the search taken as READY falls does not see the test gate on");
    end
    search = 1'b0;
    next_cycle();
    // READY is high in two of these cycles before the training and in three after it
    if (host_searches != performed + 5)
      fail($sformatf("test mode: %0d searches performed", host_searches - performed));

    // self-test on a good array, with TEST_REF high and a host request held through it
    fork
      run_self_test(1'b1, "good array");
      begin
        next_cycle();
        performed = host_searches;
        host_request(1'b1, 1'b0, pattern_value(5), '0, '0, '0, '0);
        if (host_searches != performed + 1 || bist_running)
          fail("host request held through the self-test not taken after it");
      end
    join
    test_ref = 1'b0;
    host_request(1'b1, 1'b0, pattern_key(9, 2), pattern_kmask(9, 2), '0, '0, '0);
    next_cycle();

    // self-test on defective arrays
    array.defect = ROW_STUCK;  array.defect_index = 5;  array.stuck_level = 1'b1;
    run_self_test(1'b0, "row 5 stuck at match");
    array.defect = ROW_STUCK;  array.defect_index = 10; array.stuck_level = 1'b0;
    run_self_test(1'b0, "row 10 stuck at miss");
    array.defect = COLUMN_OPEN;  array.defect_index = 7;
    run_self_test(1'b0, "column 7 open");
    array.defect = COLUMN_STUCK_ZERO;  array.defect_index = 12;
    run_self_test(1'b0, "column 12 stuck at zero");
    array.defect = SEARCH_LINE_LOW;  array.defect_index = 4;  array.stuck_level = 1'b1;
    run_self_test(1'b0, "column 4 search line of a key 1 stuck low");
    array.defect = SEARCH_LINE_LOW;  array.defect_index = 9;  array.stuck_level = 1'b0;
    run_self_test(1'b0, "column 9 search line of a key 0 stuck low");
    array.defect = STACK_OPEN;  array.defect_index = 3;  array.defect_column = 9;  array.stuck_level = 1'b0;
    run_self_test(1'b0, "cell 3, 9 with the stack of a stored 0 open");
    array.defect = STACK_OPEN;  array.defect_index = 12;  array.defect_column = 6;  array.stuck_level = 1'b1;
    run_self_test(1'b0, "cell 12, 6 with the stack of a stored 1 open");
    array.defect = CELL_STUCK_X;  array.defect_index = 7;  array.defect_column = 2;
    run_self_test(1'b0, "cell 7, 2 holding X");
    array.defect = X_COMPARES;  array.defect_index = 1;  array.defect_column = 9;  array.stuck_level = 1'b1;
    run_self_test(1'b0, "cell 1, 9 comparing X as a 1");
    array.defect = NO_DEFECT;
    run_self_test(1'b1, "good array again");

    if (trainings < 3) fail($sformatf("only %0d trainings in the run", trainings));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
