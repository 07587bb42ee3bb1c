// Sapcam self-test: three backgrounds and a pattern written into every entry, each searched and its match vectors
// checked.
`timescale 1ns/1ps

module sapcam_bist (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        start,
  input  logic        ready,         // a request made now is taken at the coming edge
  input  logic [15:0] match,
  output logic        active,
  output logic        active_next,
  output logic        search,
  output logic        write,
  output logic [15:0] key,
  output logic [15:0] kmask,
  output logic [3:0]  addr,
  output logic [15:0] wdata,
  output logic [15:0] wmask,
  output logic        done,
  output logic        pass
);

  typedef enum logic [1:0] {IDLE, WRITING, SEARCHING, LAST_CHECK} step_t;
  typedef enum logic [1:0] {FULL_MATCH, ONE_MISS, WILDCARD} key_kind_t;
  typedef enum logic [1:0] {ALL_X, ALL_ZERO, ALL_ONE, PATTERN} phase_t;

  // PATTERN
  // Entry i holds i and its complement in alternate nibbles, so two entries differ in at least four
  // bits. Each entry stores X in column i ^ 8, which removes at most one of those four from a compare.
  function automatic logic [15:0] entry_value(logic [3:0] entry);
    entry_value = {~entry, entry, ~entry, entry};
  endfunction

  function automatic logic [15:0] entry_mask(logic [3:0] entry);
    entry_mask = 16'(1) << (entry ^ 4'd8);
  endfunction

  // The wildcard key compares two of the four index bits and masks the columns of the other two.
  function automatic logic [3:0] compared_bits(logic [3:0] entry);
    compared_bits = entry[0] ? 4'b1100 : 4'b0011;
  endfunction

  // KEYS AND EXPECTED VECTORS
  // The full-match key inverts the entry's X column, and the wildcard key inverts every masked column,
  // so a stored X that compares as the data bit, or a key mask that does not mask, turns a match into a
  // miss; an X that compares as the inverted bit is left to the all-X background. Any two entries are
  // at least three bits apart under the full-match and one-miss keys, so these match entry i alone or
  // nothing.
  function automatic logic [15:0] search_key(logic [3:0] entry, key_kind_t kind);
    case (kind)
      FULL_MATCH: search_key = entry_value(entry) ^ entry_mask(entry);
      ONE_MISS:   search_key = entry_value(entry) ^ (16'(1) << entry);
      default:    search_key = entry_value(entry) ^ search_kmask(entry, kind);
    endcase
  endfunction

  function automatic logic [15:0] search_kmask(logic [3:0] entry, key_kind_t kind);
    search_kmask = (kind == WILDCARD) ? {4{~compared_bits(entry)}} : 16'h0000;
  endfunction

  function automatic logic [15:0] expected_match(logic [3:0] entry, key_kind_t kind);
    logic [15:0] expected;
    for (int row = 0; row < 16; row++)
      case (kind)
        FULL_MATCH: expected[row] = (4'(row) == entry);
        ONE_MISS:   expected[row] = 1'b0;
        default:    expected[row] = ((4'(row) ^ entry) & compared_bits(entry)) == 4'b0000;
      endcase
    expected_match = expected;
  endfunction

  // SEQUENCE
  step_t       step;
  phase_t      phase;
  key_kind_t   kind;
  logic [3:0]  entry;
  logic        start_last;
  logic        starting, taken, finishing;
  logic        check_pending;          // the search taken at the last edge has set MATCH
  logic [15:0] check_expected;
  logic        all_correct;
  logic        match_correct;

  assign starting      = start & ~start_last & ~active;
  assign taken         = ready & (search | write);
  assign finishing     = step == LAST_CHECK;
  assign active        = step != IDLE;
  assign active_next   = starting | (active & ~finishing);
  assign match_correct = ~check_pending | (match == check_expected);

  assign search = step == SEARCHING;
  assign write  = step == WRITING;
  assign addr   = entry;

  // BACKGROUNDS
  // Before the pattern every entry stores X, then all zeros, then all ones. Under X the all-zeros and
  // all-ones keys match every row. Under a solid background a key that differs in column c alone
  // misses every row through that column's cells only, so each search line and each compare stack
  // of every cell is once the only pull-down of its row.
  always_comb
    case (phase)
      ALL_X: begin
        wdata = 16'h0000;
        wmask = 16'hffff;
        key   = {16{entry[0]}};
        kmask = 16'h0000;
      end
      ALL_ZERO: begin
        wdata = 16'h0000;
        wmask = 16'h0000;
        key   = 16'(1) << entry;
        kmask = 16'h0000;
      end
      ALL_ONE: begin
        wdata = 16'hffff;
        wmask = 16'h0000;
        key   = ~(16'(1) << entry);
        kmask = 16'h0000;
      end
      default: begin
        wdata = entry_value(entry);
        wmask = entry_mask(entry);
        key   = search_key(entry, kind);
        kmask = search_kmask(entry, kind);
      end
    endcase

  function automatic logic [15:0] expected_vector(phase_t phase_now, logic [3:0] entry_now, key_kind_t kind_now);
    case (phase_now)
      ALL_X:             expected_vector = 16'hffff;
      ALL_ZERO, ALL_ONE: expected_vector = 16'h0000;
      default:           expected_vector = expected_match(entry_now, kind_now);
    endcase
  endfunction

  // Each background's searches end where its last key has been taken: two under X, sixteen under the
  // solid ones.
  logic last_background_search;
  assign last_background_search = (phase == ALL_X) ? entry == 4'd1 : entry == 4'd15;

  // MATCH holds a search's vector until the next search strobe, which comes after the edge that
  // reads it, so the check of one search runs at the next edge. The last search of a background is
  // checked while the next one is written, so the checks gather in every step.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      step           <= IDLE;
      phase          <= ALL_X;
      kind           <= FULL_MATCH;
      entry          <= '0;
      start_last     <= 1'b0;
      check_pending  <= 1'b0;
      check_expected <= '0;
      all_correct    <= 1'b0;
      done           <= 1'b0;
      pass           <= 1'b0;
    end else begin
      start_last    <= start;
      check_pending <= search & taken;
      if (search & taken) check_expected <= expected_vector(phase, entry, kind);
      all_correct <= all_correct & match_correct;

      case (step)
        IDLE:
          if (starting) begin
            step        <= WRITING;
            phase       <= ALL_X;
            entry       <= '0;
            kind        <= FULL_MATCH;
            all_correct <= 1'b1;
            done        <= 1'b0;
            pass        <= 1'b0;
          end

        WRITING:
          if (taken) begin
            entry <= entry + 1'b1;
            if (entry == 4'd15) step <= SEARCHING;
          end

        SEARCHING:
          if (taken && phase != PATTERN) begin
            entry <= entry + 1'b1;
            if (last_background_search) begin
              phase <= phase_t'(phase + 1'b1);
              entry <= '0;
              step  <= WRITING;
            end
          end else if (taken) begin
            if (kind == WILDCARD) begin
              kind  <= FULL_MATCH;
              entry <= entry + 1'b1;
              if (entry == 4'd15) step <= LAST_CHECK;
            end else begin
              kind <= key_kind_t'(kind + 1'b1);
            end
          end

        LAST_CHECK: begin
          step <= IDLE;
          done <= 1'b1;
          pass <= all_correct & match_correct;
        end

        default: step <= IDLE;
      endcase
    end

endmodule
