#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh: logic testbenches of pll_ctrl in Icarus
# ---------------------------------------------------------------------------

# Run from the repository root. Every figure line of the two benches is
# passed through; a compile error, a crash or a missing figure exits non-zero.

set -u
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

run() {
  name=$1
  figure=$2
  shift 2
  if ! iverilog -g2012 -o "$out/$name.vvp" "$@"; then
    echo "$name: compile failed"
    exit 1
  fi
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
  status=$?
  cat "$out/$name.log"
  if [ "$status" -ne 0 ]; then
    echo "$name: simulation exited with status $status"
    exit 1
  fi
  if ! grep -q "^$figure = [0-9][0-9]*\$" "$out/$name.log"; then
    echo "$name: no $figure line"
    exit 1
  fi
}

# ---- reset test ------------------------------------------------------------

run reset_tb reset_x rtl/*.sv tb/reset_tb.sv

# ---- closed-loop bench -----------------------------------------------------

run pll_ctrl_tb failures rtl/*.sv model/pll_model.sv tb/pll_ctrl_tb.sv
grep -q '^cases = [0-9][0-9]*$' "$out/pll_ctrl_tb.log" || { echo "pll_ctrl_tb: no cases line"; exit 1; }
