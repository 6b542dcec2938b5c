// Controller reset test
`timescale 1ns/1ps

module reset_tb;

  localparam real HALF_PERIOD = 2.5;

  // One controller for each pass, so that each starts from power-up
  logic [1:0]      clk = 2'b00;
  logic [1:0]      rst_n;
  logic [1:0]      test_mode;
  logic [1:0][3:0] phase_code;
  logic [1:0][3:0] i_mag;
  logic [1:0][3:0] q_mag;
  logic [1:0]      i_neg;
  logic [1:0]      q_neg;
  logic [1:0]      route_i;
  logic [1:0]      route_q;

  int samples = 0;
  int unknown_bits = 0;

  phase_ctrl dut_low (
    .clk(clk[0]), .rst_n(rst_n[0]), .test_mode(test_mode[0]), .phase_code(phase_code[0]),
    .i_mag(i_mag[0]), .q_mag(q_mag[0]), .i_neg(i_neg[0]), .q_neg(q_neg[0]),
    .route_i(route_i[0]), .route_q(route_q[0])
  );

  phase_ctrl dut_high (
    .clk(clk[1]), .rst_n(rst_n[1]), .test_mode(test_mode[1]), .phase_code(phase_code[1]),
    .i_mag(i_mag[1]), .q_mag(q_mag[1]), .i_neg(i_neg[1]), .q_neg(q_neg[1]),
    .route_i(route_i[1]), .route_q(route_q[1])
  );

  // Count bit by bit, because Icarus misreads $isunknown of a concatenation
  task automatic sample(input int pass, input string what);
    logic [11:0] got;
    int          count;
    got = {i_mag[pass], q_mag[pass], i_neg[pass], q_neg[pass], route_i[pass], route_q[pass]};
    count = 0;
    for (int i = 0; i < 12; i++)
      if (got[i] !== 1'b0 && got[i] !== 1'b1) count++;
    samples++;
    unknown_bits += count;
    if (count != 0) $display("FAIL %s at %0t: %0d unknown output bits in %b", what, $realtime, count, got);
  endtask

  task automatic clock_cycle(input int pass);
    #0.5 clk[pass] = 1'b1;
    #(HALF_PERIOD) clk[pass] = 1'b0;
    #(HALF_PERIOD - 0.5);
  endtask

  // Every input but rst_n is known before reset
  task automatic run_pass(input int pass);
    string name;
    name = pass ? "test_mode high" : "test_mode low";
    $display("reset_tb: pass with %s", name);
    test_mode[pass] = 1'(pass);
    phase_code[pass] = 4'd11;

    // Assert reset before any clock edge; rst_n starts unknown, so the flops see its fall
    #0.5 rst_n[pass] = 1'b0;
    #0.5 sample(pass, {name, ", reset before any edge"});

    // Hold reset with the clock running
    for (int edge_count = 1; edge_count <= 4; edge_count++) begin
      clock_cycle(pass);
      sample(pass, $sformatf("%s, reset held over edge %0d", name, edge_count));
    end

    // Release between edges, then run
    #1.0 rst_n[pass] = 1'b1;
    #0.1 sample(pass, {name, ", right after release"});
    for (int edge_count = 1; edge_count <= 5; edge_count++) begin
      clock_cycle(pass);
      sample(pass, $sformatf("%s, edge %0d after release", name, edge_count));
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    run_pass(0);
    run_pass(1);

    $display("reset_tb: %0d samples of 12 output bits", samples);
    $display("reset_unknown_bits = %0d", unknown_bits);
    $finish;
  end

endmodule
