// Behavioural Sapcam array and sense path, with a row, column, search-line or cell defect that the bench may set.
`timescale 1ns/1ps

package tcam_defects;
  typedef enum {NO_DEFECT, ROW_STUCK, COLUMN_OPEN, COLUMN_STUCK_ZERO, SEARCH_LINE_LOW, STACK_OPEN, CELL_STUCK_X,
                   X_COMPARES} defect_t;
endpackage

module tcam_model #(
  parameter realtime SENSE_DELAY = 1.5ns   // search clock to MATCH, about the macro's at typical
) (
  input  logic        rst_n,
  input  logic        sclk,
  input  logic        wclk,
  input  logic [15:0] key,
  input  logic [15:0] kmask,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic [15:0] wmask,
  output logic [15:0] match
);

  import tcam_defects::*;

  // DEFECT
  // A stuck row holds its matchline at stuck_level. An open column never pulls a matchline down, as
  // with both search-line drivers dead, and a column stuck at zero compares every entry as a cared 0.
  // A search line stuck low loses the misses of the key bit stuck_level in its column. The cell in
  // row defect_index and column defect_column may have the compare stack of a stored stuck_level
  // open, hold X whatever is written, or compare a stored X as a cared stuck_level.
  defect_t defect = NO_DEFECT;
  int      defect_index = 0;
  int      defect_column = 0;
  logic    stuck_level = 1'b0;

  logic [15:0] value [16];
  logic [15:0] mask  [16];

  initial
    for (int row = 0; row < 16; row++) begin
      value[row] = 'x;
      mask[row]  = 'x;
    end

  function automatic logic [15:0] compare(logic [15:0] search_key, logic [15:0] search_kmask);
    logic [15:0] vector, stored, cared, misses;
    for (int row = 0; row < 16; row++) begin
      stored = value[row];
      cared  = ~mask[row] & ~search_kmask;
      if (defect == COLUMN_STUCK_ZERO) begin
        stored[defect_index] = 1'b0;
        cared[defect_index]  = ~search_kmask[defect_index];
      end
      if (defect == CELL_STUCK_X && row == defect_index) cared[defect_column] = 1'b0;
      if (defect == X_COMPARES && row == defect_index && mask[row][defect_column]) begin
        stored[defect_column] = stuck_level;
        cared[defect_column]  = ~search_kmask[defect_column];
      end
      misses = cared & (stored ^ search_key);
      if (defect == COLUMN_OPEN) misses[defect_index] = 1'b0;
      if (defect == SEARCH_LINE_LOW && search_key[defect_index] == stuck_level) misses[defect_index] = 1'b0;
      if (defect == STACK_OPEN && row == defect_index && stored[defect_column] == stuck_level)
        misses[defect_column] = 1'b0;
      vector[row] = ~|misses;
      if (defect == ROW_STUCK && row == defect_index) vector[row] = stuck_level;
    end
    return vector;
  endfunction

  // ARRAY
  always @(posedge wclk) begin
    value[addr] = wdata;
    mask[addr]  = wmask;
  end

  // MATCH LATCHES
  // RST_N clears the latches, and only search strobes write them.
  always @(posedge sclk)
    if (rst_n) match <= #(SENSE_DELAY) compare(key, kmask);

  always @(rst_n)
    if (!rst_n) match <= '0;

endmodule
