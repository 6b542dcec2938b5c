// Transmit channel model
`timescale 1ns/1ps

// S21(k, f) = T_I(k, f) * g_I(|w_I|, f) * s_I + T_Q(k, f) * g_Q(|w_Q|, f) * s_Q
//
// T is the front end (LCA and QAF) from the source to one core input, taken with
// the core's load in characterised state k. g is the back end (core and driver)
// from that input to rf_out, at each of the 16 weights. s is -1 where the quad is
// inverted. Both are complex tables over frequency, read from the parameter file
// that scripts/model_bench.py writes; neither is assumed linear in the weight.
// A table may add the channel's large-signal gain against source amplitude
// (AM-AM and AM-PM, from a transient in state 0 at 42.5 GHz), which then scales
// every state and frequency; source_v of 0 gives the small-signal response.
module txch_model #(
  parameter string TABLE = "model/txch_tt.tab"
) (
  input  logic [3:0] i_mag,
  input  logic [3:0] q_mag,
  input  logic       i_neg,
  input  logic       q_neg,
  input  logic       route_i,
  input  logic       route_q,
  input  real        freq_ghz,
  input  real        source_v,
  output real        gain_db,
  output real        phase_deg,
  output real        pin_ua
);

  localparam int MAX_FREQS = 64;
  localparam int STATES = 16;
  localparam int WEIGHTS = 16;
  localparam int MAX_LEVELS = 32;
  localparam real PI = 3.14159265358979;

  // Transducer gain of v(rf_out) per volt of source, 100 ohm source into 50 ohm
  localparam real AVAILABLE_DB = 9.0309;

  real freq_table [MAX_FREQS];
  real front_re [STATES][2][MAX_FREQS];
  real front_im [STATES][2][MAX_FREQS];
  real back_re [2][WEIGHTS][MAX_FREQS];
  real back_im [2][WEIGHTS][MAX_FREQS];
  real pin_table [2][WEIGHTS];
  real level_v [MAX_LEVELS];
  real level_re [MAX_LEVELS];
  real level_im [MAX_LEVELS];
  int  levels = 0;
  int  state_i_mag [STATES];
  int  state_q_mag [STATES];
  int  state_i_neg [STATES];
  int  state_q_neg [STATES];
  bit  front_seen [STATES][2][MAX_FREQS];
  bit  back_seen [2][WEIGHTS][MAX_FREQS];
  bit  pin_seen [2][WEIGHTS];
  int  freqs = 0;
  bit  loaded = 1'b0;

  // Icarus's %d takes x and z, so each field is checked on its own
  function automatic bit unknown(input int value);
    return $isunknown(value);
  endfunction

  // Read the parameter file
  task automatic load(input string path);
    int    fd;
    int    fields;
    int    k;
    int    path_index;
    int    weight;
    int    index;
    int    i_m;
    int    q_m;
    int    i_n;
    int    q_n;
    int    front_count;
    int    back_count;
    int    pin_count;
    int    state_count;
    real   re;
    real   im;
    real   value;
    string line;
    string word;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "txch_model: cannot open the parameter table %s", path);
    front_count = 0;
    back_count = 0;
    pin_count = 0;
    state_count = 0;
    while ($fgets(line, fd) != 0) begin
      if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#") continue;
      // Icarus miscompiles a case on a string, so the words go through an if chain
      if (word == "corner") begin
        fields = 1;
      end else if (word == "freq") begin
        fields = $sscanf(line, "freq %d %f", index, value);
        if (fields != 2 || unknown(index) || index != freqs || index >= MAX_FREQS
            || (index > 0 && value <= freq_table[index - 1]))
          $fatal(1, "txch_model: bad frequency line in %s: %s", path, line);
        freq_table[index] = value;
        freqs++;
      end else if (word == "state") begin
        fields = $sscanf(line, "state %d %d %d %d %d", k, i_m, q_m, i_n, q_n);
        if (fields != 5 || unknown(k) || unknown(i_m) || unknown(q_m) || unknown(i_n) || unknown(q_n)
            || k != state_count || k >= STATES || i_m > 15 || q_m > 15
            || i_m < 0 || q_m < 0 || i_n > 1 || q_n > 1 || i_n < 0 || q_n < 0)
          $fatal(1, "txch_model: bad state line in %s: %s", path, line);
        state_i_mag[k] = i_m;
        state_q_mag[k] = q_m;
        state_i_neg[k] = i_n;
        state_q_neg[k] = q_n;
        state_count++;
      end else if (word == "front") begin
        fields = $sscanf(line, "front %d %d %d %f %f", k, path_index, index, re, im);
        if (fields != 5 || unknown(k) || unknown(path_index) || unknown(index)
            || k < 0 || k >= STATES || path_index < 0 || path_index > 1
            || index < 0 || index >= freqs)
          $fatal(1, "txch_model: bad front line in %s: %s", path, line);
        front_re[k][path_index][index] = re;
        front_im[k][path_index][index] = im;
        front_count++;
      end else if (word == "back") begin
        fields = $sscanf(line, "back %d %d %d %f %f", path_index, weight, index, re, im);
        if (fields != 5 || unknown(path_index) || unknown(weight) || unknown(index)
            || path_index < 0 || path_index > 1 || weight < 0 || weight >= WEIGHTS || index < 0 || index >= freqs)
          $fatal(1, "txch_model: bad back line in %s: %s", path, line);
        back_re[path_index][weight][index] = re;
        back_im[path_index][weight][index] = im;
        back_count++;
      end else if (word == "pin") begin
        fields = $sscanf(line, "pin %d %d %f", path_index, weight, value);
        if (fields != 3 || unknown(path_index) || unknown(weight)
            || path_index < 0 || path_index > 1 || weight < 0 || weight >= WEIGHTS)
          $fatal(1, "txch_model: bad pin line in %s: %s", path, line);
        pin_table[path_index][weight] = value;
        pin_count++;
      end else if (word == "comp") begin
        fields = $sscanf(line, "comp %f %f %f", value, re, im);
        if (fields != 3 || levels >= MAX_LEVELS || value <= 0.0
            || (levels > 0 && value <= level_v[levels - 1]))
          $fatal(1, "txch_model: bad comp line in %s: %s", path, line);
        level_v[levels] = value;
        level_re[levels] = re;
        level_im[levels] = im;
        levels++;
      end else begin
        $fatal(1, "txch_model: unknown line in %s: %s", path, line);
      end
    end
    $fclose(fd);

    // Every entry once; a repeat has stopped the read above
    if (freqs < 2 || state_count != STATES || front_count != STATES * 2 * freqs
        || back_count != 2 * WEIGHTS * freqs || pin_count != 2 * WEIGHTS || levels == 1)
      $fatal(1, "txch_model: %s is incomplete (%0d frequencies, %0d states, %0d front, %0d back, %0d pin lines)",
             path, freqs, state_count, front_count, back_count, pin_count);
    loaded = 1'b1;
  endtask

  // Characterised state whose core load is nearest the given weights
  function automatic int load_state(input int i_m, input int q_m, input int i_n, input int q_n);
    int best;
    int best_distance;
    int distance;
    best = 0;
    best_distance = 1 << 20;
    for (int k = 0; k < STATES; k++) begin
      distance = 4 * ((state_i_mag[k] - i_m) ** 2 + (state_q_mag[k] - q_m) ** 2)
                 + (state_i_neg[k] != i_n) + (state_q_neg[k] != q_n);
      if (distance < best_distance) begin
        best = k;
        best_distance = distance;
      end
    end
    return best;
  endfunction

  // Linear interpolation in frequency, held at the table's ends
  function automatic int lower_index(input real f);
    int index;
    index = 0;
    while (index < freqs - 2 && f > freq_table[index + 1]) index++;
    return index;
  endfunction

  function automatic real fraction(input real f, input int index);
    real t;
    t = (f - freq_table[index]) / (freq_table[index + 1] - freq_table[index]);
    return (t < 0.0) ? 0.0 : (t > 1.0) ? 1.0 : t;
  endfunction

  // Evaluate the vector sum
  always @* begin
    int  k;
    int  index;
    real t;
    real front_i_re;
    real front_i_im;
    real front_q_re;
    real front_q_im;
    real back_i_re;
    real back_i_im;
    real back_q_re;
    real back_q_im;
    real sign_i;
    real sign_q;
    real s21_re;
    real s21_im;
    real magnitude;
    real large_re;
    real large_im;
    real share;
    int  level;
    logic [9:0] code;

    // Copy first, because Icarus misreads $isunknown of a concatenation
    code = {i_mag, q_mag, i_neg, q_neg};
    if (!loaded || $isunknown(code)) begin
      gain_db = 0.0;
      phase_deg = 0.0;
    end else begin
      k = load_state(i_mag, q_mag, i_neg, q_neg);
      index = lower_index(freq_ghz);
      t = fraction(freq_ghz, index);

      front_i_re = (1.0 - t) * front_re[k][0][index] + t * front_re[k][0][index + 1];
      front_i_im = (1.0 - t) * front_im[k][0][index] + t * front_im[k][0][index + 1];
      front_q_re = (1.0 - t) * front_re[k][1][index] + t * front_re[k][1][index + 1];
      front_q_im = (1.0 - t) * front_im[k][1][index] + t * front_im[k][1][index + 1];
      back_i_re = (1.0 - t) * back_re[0][i_mag][index] + t * back_re[0][i_mag][index + 1];
      back_i_im = (1.0 - t) * back_im[0][i_mag][index] + t * back_im[0][i_mag][index + 1];
      back_q_re = (1.0 - t) * back_re[1][q_mag][index] + t * back_re[1][q_mag][index + 1];
      back_q_im = (1.0 - t) * back_im[1][q_mag][index] + t * back_im[1][q_mag][index + 1];
      sign_i = i_neg ? -1.0 : 1.0;
      sign_q = q_neg ? -1.0 : 1.0;

      s21_re = sign_i * (front_i_re * back_i_re - front_i_im * back_i_im)
             + sign_q * (front_q_re * back_q_re - front_q_im * back_q_im);
      s21_im = sign_i * (front_i_re * back_i_im + front_i_im * back_i_re)
             + sign_q * (front_q_re * back_q_im + front_q_im * back_q_re);
      // Large-signal ratio, linear in amplitude, held beyond the last level
      large_re = 1.0;
      large_im = 0.0;
      if (levels > 1 && source_v > level_v[0]) begin
        level = 0;
        while (level < levels - 2 && source_v > level_v[level + 1]) level++;
        share = (source_v - level_v[level]) / (level_v[level + 1] - level_v[level]);
        if (share > 1.0) share = 1.0;
        large_re = (1.0 - share) * level_re[level] + share * level_re[level + 1];
        large_im = (1.0 - share) * level_im[level] + share * level_im[level + 1];
      end
      magnitude = s21_re;
      s21_re = magnitude * large_re - s21_im * large_im;
      s21_im = magnitude * large_im + s21_im * large_re;

      magnitude = $sqrt(s21_re * s21_re + s21_im * s21_im);
      gain_db = (magnitude > 0.0) ? 20.0 * $log10(magnitude) + AVAILABLE_DB : -300.0;
      phase_deg = $atan2(s21_im, s21_re) * 180.0 / PI;
    end
  end

  // Test-pin current of the routed signal tails
  always @* begin
    logic [9:0] routed;
    routed = {i_mag, q_mag, route_i, route_q};
    if (!loaded || $isunknown(routed))
      pin_ua = 0.0;
    else
      pin_ua = (route_i ? pin_table[0][i_mag] : 0.0) + (route_q ? pin_table[1][q_mag] : 0.0);
  end

  initial begin
    string path;
    if (!$value$plusargs("model=%s", path)) path = TABLE;
    load(path);
  end

endmodule
