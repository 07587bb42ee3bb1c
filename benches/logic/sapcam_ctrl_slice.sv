// Sapcam controller with its MATCH inputs tied low, for the decks that drive one sense slice.
`timescale 1ns/1ps

module sapcam_ctrl_slice #(
  parameter int PERIOD       = 1250,
  parameter int PHASE_CYCLES = 20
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

  sapcam_ctrl #(.PERIOD(PERIOD), .PHASE_CYCLES(PHASE_CYCLES)) controller (
    .match (16'h0000),
    .*
  );

endmodule
