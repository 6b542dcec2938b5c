// Logic bench around the channel model
`timescale 1ns/1ps

module logic_tb;

  // Tolerances
  localparam real PHASE_TOL_DEG = 11.25;  // half a step, so a state stays nearer its own phase than its neighbours'
  localparam real GAIN_TOL_DB = 1.5;      // the RMS gain error limit, held by every state
  localparam real PIN_SHARE = 0.05;       // 5 % of nominal
  localparam real PIN_FLOOR_UA = 30.0;    // or 1 % of the 3 mA full scale, where larger
  localparam real PIN_UNIT_UA = 200.0;

  // Clocks
  localparam real MISSION_PERIOD = 5.0;   // 200 MHz
  localparam real TEST_PERIOD = 25.0;     // 40 MHz
  localparam real STEP_DEG = 22.5;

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
  real        freq_ghz = 42.5;
  real        gain_db;
  real        phase_deg;
  real        pin_ua;

  logic [3:0] want_i_mag [16];
  logic [3:0] want_q_mag [16];
  logic       want_i_neg [16];
  logic       want_q_neg [16];

  real gains [16][3];
  real phases [16][3];

  int checks = 0;
  int failures = 0;

  phase_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .test_mode(test_mode), .phase_code(phase_code),
    .i_mag(i_mag), .q_mag(q_mag), .i_neg(i_neg), .q_neg(q_neg),
    .route_i(route_i), .route_q(route_q)
  );

  txch_model model (
    .i_mag(i_mag), .q_mag(q_mag), .i_neg(i_neg), .q_neg(q_neg),
    .route_i(route_i), .route_q(route_q), .freq_ghz(freq_ghz), .source_v(0.0),
    .gain_db(gain_db), .phase_deg(phase_deg), .pin_ua(pin_ua)
  );

  function automatic real band_ghz(input int index);
    return (index == 0) ? 40.0 : (index == 1) ? 42.5 : 45.0;
  endfunction

  // Wrap into (-180, 180]
  function automatic real wrap_deg(input real angle);
    return angle - 360.0 * $ceil((angle - 180.0) / 360.0);
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  task automatic fail(input string text);
    failures++;
    $display("FAIL %s", text);
  endtask

  `include "phase_table_text.svh"

  // Copy the outputs first, because Icarus misreads $isunknown of a concatenation
  task automatic expect_known(input string what);
    logic [11:0] got;
    got = {i_mag, q_mag, i_neg, q_neg, route_i, route_q};
    checks++;
    if ($isunknown(got)) fail($sformatf("%s at %0t: unknown output bit in %b", what, $realtime, got));
  endtask

  // Compare the outputs with one decode-table entry and two route values
  task automatic expect_outputs(input string what, input int state,
                                input logic want_route_i, input logic want_route_q);
    logic [11:0] got;
    logic [11:0] want;
    got  = {i_mag, q_mag, i_neg, q_neg, route_i, route_q};
    want = {want_i_mag[state], want_q_mag[state], want_i_neg[state], want_q_neg[state],
            want_route_i, want_route_q};
    checks++;
    if (got !== want) fail($sformatf("%s at %0t: outputs %b, want %b (state %0d)", what, $realtime, got, want, state));
  endtask

  // Written so that a NaN fails
  task automatic expect_pin(input string what, input real nominal_ua);
    real allowance;
    allowance = PIN_SHARE * nominal_ua;
    if (allowance < PIN_FLOOR_UA) allowance = PIN_FLOOR_UA;
    checks++;
    if (!(magnitude(pin_ua - nominal_ua) <= allowance))
      fail($sformatf("%s at %0t: pin %.1f uA, nominal %.1f uA, allowance %.1f uA", what, $realtime, pin_ua, nominal_ua, allowance));
  endtask

  // Give one rising edge 0.5 ns in and return 0.5 ns before the next one
  task automatic test_cycle();
    #0.5 clk = 1'b1;
    #(TEST_PERIOD / 2.0) clk = 1'b0;
    #(TEST_PERIOD / 2.0 - 1.0);
  endtask

  initial begin
    int    step;
    int    code;
    real   mean;
    real   error;
    logic [11:0] held;
    string table_path;
    string model_path;
    int    problems;

    $timeformat(-9, 1, " ns", 0);
    if (!$value$plusargs("table=%s", table_path)) table_path = "rtl/phase_table.svh";
    // The model reads +model= itself
    if (!$value$plusargs("model=%s", model_path)) model_path = "model/txch_tt.tab";
    $display("logic_tb: decode table %s, model table %s", table_path, model_path);
    checks++;
    read_phase_table(table_path, problems);
    failures += problems;

    // Reset before any clock edge; rst_n starts unknown, so the flops see its fall
    #0.5 rst_n = 1'b0;
    #1.0 rst_n = 1'b1;
    #1.0;

    // Leave state 0 first, so that code 0 must be loaded by its own edge
    phase_code = 4'd9;
    #0.5 clk = 1'b1;
    #(MISSION_PERIOD / 2.0) clk = 1'b0;
    #(MISSION_PERIOD / 2.0 - 0.5);

    // Step the 16 codes at 200 MHz; the code moves after each edge, and the outputs may not
    $display("logic_tb: mission mode at 200 MHz, 16 codes at 40, 42.5 and 45 GHz");
    for (code = 0; code < 16; code++) begin
      phase_code = 4'(code);
      #0.5 clk = 1'b1;
      #0.2 phase_code = ~4'(code);
      expect_known($sformatf("mission code %0d", code));
      held = {i_mag, q_mag, i_neg, q_neg, route_i, route_q};
      for (int band = 0; band < 3; band++) begin
        freq_ghz = band_ghz(band);
        #0.5 gains[code][band] = gain_db;
        phases[code][band] = phase_deg;
      end
      checks++;
      if (route_i !== 1'b0 || route_q !== 1'b0) fail($sformatf("mission code %0d at %0t: a route is on", code, $realtime));
      expect_pin($sformatf("mission code %0d", code), 0.0);
      #(MISSION_PERIOD / 2.0 - 1.7) clk = 1'b0;
      #(MISSION_PERIOD / 2.0 - 0.7);
      checks++;
      if ({i_mag, q_mag, i_neg, q_neg, route_i, route_q} !== held)
        fail($sformatf("mission code %0d at %0t: outputs moved before the next edge", code, $realtime));
      #0.2;
    end

    // Check phase against k steps from code 0, and gain against the mean of the 16 codes
    for (int band = 0; band < 3; band++) begin
      mean = 0.0;
      for (code = 0; code < 16; code++) mean += gains[code][band] / 16.0;
      for (code = 0; code < 16; code++) begin
        error = wrap_deg(phases[code][band] - phases[0][band] - code * STEP_DEG);
        checks++;
        if (!(magnitude(error) <= PHASE_TOL_DEG))
          fail($sformatf("code %0d at %.1f GHz: phase %.2f deg from its step, tolerance %.2f deg",
                         code, band_ghz(band), error, PHASE_TOL_DEG));
        error = gains[code][band] - mean;
        checks++;
        if (!(magnitude(error) <= GAIN_TOL_DB))
          fail($sformatf("code %0d at %.1f GHz: gain %.2f dB from the mean of %.2f dB, tolerance %.2f dB",
                         code, band_ghz(band), error, mean, GAIN_TOL_DB));
      end
      $display("logic_tb: %.1f GHz, mean gain %.2f dB", band_ghz(band), mean);
    end

    // Raise test_mode between edges at 40 MHz; nothing moves before edge 1
    $display("logic_tb: test mode at 40 MHz, 32 steps");
    phase_code = 4'd5;
    #0.5 clk = 1'b1;
    #(TEST_PERIOD / 2.0) clk = 1'b0;
    #1.0 test_mode = 1'b1;
    #1.0 expect_outputs("test_mode high before edge 1", 5, 1'b0, 1'b0);
    expect_pin("test_mode high before edge 1", 0.0);
    #(TEST_PERIOD / 2.0 - 2.0);

    // Step s must hold from edge s+1 to just before edge s+2, with its pin current
    for (int edge_count = 1; edge_count <= 32; edge_count++) begin
      step = edge_count - 1;
      clk = 1'b1;
      #0.5 phase_code = phase_code + 4'd7;
      expect_outputs($sformatf("step %0d after edge %0d", step, edge_count), step / 2,
                     step % 2 == 0, step % 2 == 1);
      #(TEST_PERIOD / 2.0 - 0.5) clk = 1'b0;
      #(TEST_PERIOD / 2.0 - 1.0);
      expect_outputs($sformatf("step %0d before edge %0d", step, edge_count + 1), step / 2,
                     step % 2 == 0, step % 2 == 1);
      expect_pin($sformatf("step %0d", step),
                 PIN_UNIT_UA * ((step % 2 == 0) ? want_i_mag[step / 2] : want_q_mag[step / 2]));
      #1.0;
    end

    // Stop the clock after step 31 and drop test_mode
    $display("logic_tb: drop test_mode with the clock stopped");
    #5.0 expect_outputs("step 31 held, clock stopped", 15, 1'b0, 1'b1);
    test_mode = 1'b0;
    #0.5 expect_outputs("test_mode dropped, clock stopped", 15, 1'b0, 1'b0);
    expect_pin("test_mode dropped, clock stopped", 0.0);
    #100 expect_outputs("100 ns after test_mode dropped", 15, 1'b0, 1'b0);
    expect_pin("100 ns after test_mode dropped", 0.0);

    // Restart at step 0 and drop test_mode in an I step
    test_mode = 1'b1;
    repeat (5) test_cycle();
    expect_outputs("restart, step 4", 2, 1'b1, 1'b0);
    expect_pin("restart, step 4", PIN_UNIT_UA * want_i_mag[2]);
    test_mode = 1'b0;
    #0.5 expect_outputs("test_mode dropped in an I step", 2, 1'b0, 1'b0);
    expect_pin("test_mode dropped in an I step", 0.0);

    // Run to step 6, drop test_mode and raise it again with the clock stopped; the pin stays free until step 0
    $display("logic_tb: test mode dropped and raised again with the clock stopped");
    test_mode = 1'b1;
    repeat (7) test_cycle();
    expect_outputs("step 6 before the drop", 3, 1'b1, 1'b0);
    test_mode = 1'b0;
    #1.0 test_mode = 1'b1;
    #1.0 expect_outputs("raised again, no edge", 3, 1'b0, 1'b0);
    expect_pin("raised again, no edge", 0.0);
    #(TEST_PERIOD - 2.5);
    test_cycle();
    expect_outputs("first edge after re-entry, step 0", 0, 1'b1, 1'b0);
    expect_pin("first edge after re-entry, step 0", PIN_UNIT_UA * want_i_mag[0]);
    test_mode = 1'b0;

    $display("logic_tb: %0d checks, %0d failed", checks, failures);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
