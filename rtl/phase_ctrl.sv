// Phase controller
`timescale 1ns/1ps

module phase_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_mode,
  input  logic [3:0] phase_code,
  output logic [3:0] i_mag,
  output logic [3:0] q_mag,
  output logic       i_neg,
  output logic       q_neg,
  output logic       route_i,
  output logic       route_q
);

  `include "phase_table.svh"

  // Select from a flat copy, because Icarus reads selects of the packed table wrongly
  localparam logic [255:0] TABLE_BITS = PHASE_TABLE;
  localparam logic [15:0]  STATE_0 = TABLE_BITS[255:240];

  logic        testing;
  logic [4:0]  step;
  logic [4:0]  step_next;
  logic [3:0]  state_next;
  logic [15:0] entry_next;
  logic        route_i_reg;
  logic        route_q_reg;
  logic        test_clear_n;

  // Step 0 is on the outputs from edge 1, the first rising edge that samples test_mode high, and step s from edge s+1 to edge s+2.
  // Each step is meant to be sampled just before the rising edge that follows it.
  assign step_next  = testing ? step + 5'd1 : 5'd0;
  assign state_next = test_mode ? step_next[4:1] : phase_code;
  assign entry_next = TABLE_BITS[(15 - state_next) * 16 +: 16];

  // Clear the sequence while test_mode is low, with or without a clock, so that
  // a sequence started again begins at step 0 and the pin stays free until then
  assign test_clear_n = rst_n & test_mode;

  always_ff @(posedge clk or negedge test_clear_n) begin
    if (!test_clear_n) begin
      testing     <= 1'b0;
      step        <= 5'd0;
      route_i_reg <= 1'b0;
      route_q_reg <= 1'b0;
    end else begin
      testing     <= 1'b1;
      step        <= step_next;
      route_i_reg <= ~step_next[0];
      route_q_reg <= step_next[0];
    end
  end

  // Load the outputs on the same edge as the counter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      i_mag <= STATE_0[15:12];
      q_mag <= STATE_0[11:8];
      i_neg <= STATE_0[4];
      q_neg <= STATE_0[0];
    end else begin
      i_mag <= entry_next[15:12];
      q_mag <= entry_next[11:8];
      i_neg <= entry_next[4];
      q_neg <= entry_next[0];
    end
  end

  // Gate the routes with test_mode itself, so that dropping it frees the pin with the clock stopped
  assign route_i = route_i_reg & test_mode;
  assign route_q = route_q_reg & test_mode;

endmodule
