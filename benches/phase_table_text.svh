// Decode table read as text

// Included inside a bench module that declares want_i_mag, want_q_mag,
// want_i_neg and want_q_neg [16]. The table is read as text, so that the
// expected values share nothing with the RTL's selects, and every state line
// must be in the generator's exact form. Each fault is printed and counted.

function automatic bit has_text(input string line, input string text);
  for (int i = 0; i + text.len() <= line.len(); i++)
    if (line.substr(i, i + text.len() - 1) == text) return 1'b1;
  return 1'b0;
endfunction

task automatic read_phase_table(input string path, output int problems);
  int    fd;
  int    states;
  int    fields;
  int    i_m;
  int    q_m;
  int    i_n;
  int    q_n;
  string line;
  string form;
  string comma;
  problems = 0;
  fd = $fopen(path, "r");
  if (fd == 0) begin
    problems++;
    $display("FAIL cannot open the decode table %s", path);
    return;
  end
  states = 0;
  while ($fgets(line, fd) != 0) begin
    if (!has_text(line, "// state")) continue;
    while (line.len() > 0 && has_text(line.substr(line.len() - 1, line.len() - 1), "\n"))
      line = line.substr(0, line.len() - 2);
    fields = $sscanf(line, " '{4'd%d, 4'd%d, 1'b%d, 1'b%d}", i_m, q_m, i_n, q_n);
    comma = (states < 15) ? "," : "";
    form = $sformatf("  '{4'd%0d, 4'd%0d, 1'b%0d, 1'b%0d}%s  // state %0d",
                     i_m, q_m, i_n, q_n, comma, states);
    if (fields != 4 || line != form || states > 15 || i_m > 15 || q_m > 15 || i_n > 1 || q_n > 1) begin
      problems++;
      $display("FAIL decode table line not in the form of state %0d: %s", states, line);
    end else begin
      want_i_mag[states] = 4'(i_m);
      want_q_mag[states] = 4'(q_m);
      want_i_neg[states] = 1'(i_n);
      want_q_neg[states] = 1'(q_n);
    end
    states++;
  end
  $fclose(fd);
  if (states != 16) begin
    problems++;
    $display("FAIL decode table has %0d state lines, not 16", states);
  end
endtask
