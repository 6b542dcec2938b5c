#!/bin/sh
# Logic bench and reset test
out="${SIGNOFF_DIR:-build/logic}"
flags="-g2012 -Wall -I rtl -I benches"
mkdir -p "$out" || exit 1

# Compile both benches
echo "logic: compiling benches/logic_tb.sv with the model"
iverilog $flags -s logic_tb -o "$out/logic_tb.vvp" \
  benches/logic_tb.sv rtl/phase_ctrl.sv model/txch_model.sv \
  || { echo "logic: benches/logic_tb.sv does not compile" >&2; exit 1; }
echo "logic: compiling benches/reset_tb.sv"
iverilog $flags -s reset_tb -o "$out/reset_tb.vvp" benches/reset_tb.sv rtl/phase_ctrl.sv \
  || { echo "logic: benches/reset_tb.sv does not compile" >&2; exit 1; }

# Run each bench; its log must end in exactly one figure line
run() {
  name="$1" figure="$2"
  shift 2
  vvp -n "$out/$name.vvp" "$@" >"$out/$name.log" 2>&1
  status=$?
  grep -v "^$figure = " "$out/$name.log"
  [ "$status" -eq 0 ] || { echo "logic: $name stopped with status $status" >&2; return 1; }
  lines="$(grep -c "^$figure = " "$out/$name.log")"
  [ "$lines" -eq 1 ] || { echo "logic: $name printed $lines lines of $figure, not one" >&2; return 1; }
  grep -qE "^$figure = [0-9]+\$" "$out/$name.log" \
    || { echo "logic: $name printed $figure without a count" >&2; return 1; }
  return 0
}
run logic_tb bench_failures +table=rtl/phase_table.svh +model=model/txch_tt.tab || exit 1
run reset_tb reset_unknown_bits || exit 1

# Figures last
grep -h -e "^bench_failures = " "$out/logic_tb.log"
grep -h -e "^reset_unknown_bits = " "$out/reset_tb.log"
