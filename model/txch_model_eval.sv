// Model run over the states
`timescale 1ns/1ps

module txch_model_eval;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_mode = 1'b0;
  logic [3:0] phase_code = 4'd0;
  logic [3:0] i_mag;
  logic [3:0] q_mag;
  logic       i_neg;
  logic       q_neg;
  logic       route_i;
  logic       route_q;
  real        freq_ghz = 42.5;
  real        source_v = 0.0;
  real        gain_db;
  real        phase_deg;
  real        pin_ua;

  phase_ctrl ctrl (.*);
  txch_model model (.*);

  initial begin
    real start;
    real step;
    int  count;

    if (!$value$plusargs("fstart=%f", start) || !$value$plusargs("fstep=%f", step)
        || !$value$plusargs("fcount=%d", count) || count < 1 || step <= 0.0)
      $fatal(1, "txch_model_eval: give +fstart=GHz +fstep=GHz +fcount=N");
    if (!$value$plusargs("source_v=%f", source_v)) source_v = 0.0;

    // Release reset, then take each code on a 200 MHz edge
    #2 rst_n = 1'b1;
    for (int k = 0; k < 16; k++) begin
      phase_code = 4'(k);
      #1.5 clk = 1'b1;
      #2.5 clk = 1'b0;
      #1;
      for (int index = 0; index < count; index++) begin
        freq_ghz = start + index * step;
        #0.01 $display("model %0d %.6f %.9e %.9e", k, freq_ghz, gain_db, phase_deg);
      end
    end
    $finish;
  end

endmodule
