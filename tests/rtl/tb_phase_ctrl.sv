// Phase controller self-check
`timescale 1ns/1ps

module tb_phase_ctrl;

  localparam real HALF_PERIOD = 2.5;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       test_mode = 1'b0;
  logic [3:0] phase_code = 4'd0;
  logic [3:0] i_mag;
  logic [3:0] q_mag;
  logic       i_neg;
  logic       q_neg;
  logic       route_i;
  logic       route_q;

  logic [3:0] want_i_mag [16];
  logic [3:0] want_q_mag [16];
  logic       want_i_neg [16];
  logic       want_q_neg [16];

  int passed = 0;
  int failed = 0;

  phase_ctrl dut (.*);

  `include "phase_table_text.svh"

  // Compare every output with one table entry and two route values
  task automatic expect_outputs(input string what, input logic [3:0] state,
                                input logic want_route_i, input logic want_route_q);
    logic [11:0] got;
    logic [11:0] want;
    got  = {i_mag, q_mag, i_neg, q_neg, route_i, route_q};
    want = {want_i_mag[state], want_q_mag[state], want_i_neg[state], want_q_neg[state],
            want_route_i, want_route_q};
    if (got === want) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t: got %b, want %b (state %0d)", what, $realtime, got, want, state);
    end
  endtask

  // Copy the outputs first, because Icarus misreads $isunknown of a concatenation
  task automatic expect_known(input string what);
    logic [11:0] got;
    got = {i_mag, q_mag, i_neg, q_neg, route_i, route_q};
    if (!$isunknown(got)) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t: unknown output bit in %b", what, $realtime, got);
    end
  endtask

  // Give one rising edge 0.5 ns in and return 0.5 ns before the next one
  task automatic clock_cycle();
    #0.5 clk = 1'b1;
    #(HALF_PERIOD) clk = 1'b0;
    #(HALF_PERIOD - 0.5);
  endtask

  initial begin
    int    step;
    string table_path;
    int    problems;

    $timeformat(-9, 1, " ns", 0);
    if (!$value$plusargs("table=%s", table_path)) table_path = "rtl/phase_table.svh";
    $display("tb_phase_ctrl: reading %s", table_path);
    read_phase_table(table_path, problems);
    if (problems == 0) passed++;
    else failed += problems;

    // Assert reset before any clock edge; rst_n starts unknown, so the flops see its fall
    $display("tb_phase_ctrl: reset");
    #0.5 rst_n = 1'b0;
    #0.5 expect_known("reset, no clock");
    expect_outputs("reset, no clock", 4'd0, 1'b0, 1'b0);
    #1 rst_n = 1'b1;

    // Step the 16 codes; the code moves after each edge, and the outputs may not
    $display("tb_phase_ctrl: mission mode, 16 codes");
    for (int code = 0; code < 16; code++) begin
      phase_code = 4'(code);
      #0.1 clk = 1'b1;
      #0.1 phase_code = ~4'(code);
      #(HALF_PERIOD - 0.1) clk = 1'b0;
      #(HALF_PERIOD - 0.2) expect_outputs($sformatf("mission code %0d", code), 4'(code), 1'b0, 1'b0);
      #0.1;
    end

    // Check the table's signs away from the axes
    for (int state = 0; state < 16; state++) begin
      if (state % 8 != 4) begin
        if (want_i_neg[state] === ((state > 4 && state < 12) ? 1'b1 : 1'b0)) passed++;
        else begin failed++; $display("FAIL table state %0d: I inversion", state); end
      end
      if (state % 8 != 0) begin
        if (want_q_neg[state] === ((state > 8) ? 1'b1 : 1'b0)) passed++;
        else begin failed++; $display("FAIL table state %0d: Q inversion", state); end
      end
    end

    // Raise test_mode between edges; nothing moves before edge 1
    $display("tb_phase_ctrl: test mode, 64 steps");
    phase_code = 4'd5;
    #0.1 clk = 1'b1;
    #(HALF_PERIOD) clk = 1'b0;
    #1.0 test_mode = 1'b1;
    #1.0 expect_outputs("test_mode high before edge 1", 4'd5, 1'b0, 1'b0);
    #0.5;

    // Walk two rounds; step s must hold from edge s+1 to just before edge s+2
    for (int edge_count = 1; edge_count <= 64; edge_count++) begin
      step = (edge_count - 1) % 32;
      clk = 1'b1;
      #0.1 expect_outputs($sformatf("step %0d after edge %0d", step, edge_count), 4'(step / 2),
                          step % 2 == 0, step % 2 == 1);
      #(HALF_PERIOD - 0.1) clk = 1'b0;
      #(HALF_PERIOD - 0.1) expect_outputs($sformatf("step %0d before edge %0d", step, edge_count + 1),
                                          4'(step / 2), step % 2 == 0, step % 2 == 1);
      #0.1;
    end

    // Stop the clock after step 31 and drop test_mode
    $display("tb_phase_ctrl: drop test_mode with the clock stopped");
    #1 expect_outputs("step 31 held, clock stopped", 4'd15, 1'b0, 1'b1);
    test_mode = 1'b0;
    #0.1 expect_outputs("test_mode dropped after a Q step", 4'd15, 1'b0, 1'b0);
    #100 expect_outputs("100 ns later, clock stopped", 4'd15, 1'b0, 1'b0);

    // Restart at step 0, drop test_mode in an I step, then return to mission mode
    test_mode = 1'b1;
    repeat (5) clock_cycle();
    expect_outputs("restart at step 0, now step 4", 4'd2, 1'b1, 1'b0);
    test_mode = 1'b0;
    #0.1 expect_outputs("test_mode dropped after an I step", 4'd2, 1'b0, 1'b0);
    phase_code = 4'd9;
    clock_cycle();
    expect_outputs("mission mode after test", 4'd9, 1'b0, 1'b0);

    // Drop test_mode at step 6 and raise it again with the clock stopped; the sequence starts anew
    $display("tb_phase_ctrl: test mode dropped and raised again with the clock stopped");
    test_mode = 1'b1;
    repeat (7) clock_cycle();
    expect_outputs("step 6 before the drop", 4'd3, 1'b1, 1'b0);
    test_mode = 1'b0;
    #1 test_mode = 1'b1;
    #1 expect_outputs("raised again, no edge", 4'd3, 1'b0, 1'b0);
    #(2 * HALF_PERIOD - 2.5);
    clock_cycle();
    expect_outputs("first edge after re-entry, step 0", 4'd0, 1'b1, 1'b0);
    test_mode = 1'b0;
    clock_cycle();
    expect_outputs("mission mode after re-entry", 4'd9, 1'b0, 1'b0);

    // Reset in the middle of test mode
    $display("tb_phase_ctrl: reset during test mode");
    test_mode = 1'b1;
    repeat (7) clock_cycle();
    expect_outputs("step 6 before reset", 4'd3, 1'b1, 1'b0);
    rst_n = 1'b0;
    #0.1 expect_known("reset during test mode");
    expect_outputs("reset during test mode", 4'd0, 1'b0, 1'b0);
    clock_cycle();
    expect_outputs("reset held over an edge", 4'd0, 1'b0, 1'b0);
    rst_n = 1'b1;
    clock_cycle();
    expect_outputs("first edge after reset, step 0", 4'd0, 1'b1, 1'b0);

    $display("tb_phase_ctrl: %0d PASS, %0d FAIL", passed, failed);
    if (failed != 0) $fatal(1, "tb_phase_ctrl: %0d checks failed", failed);
    $finish;
  end

endmodule
