#!/usr/bin/env bash
# Sequencer testbench run for sign-off
set -u
cd "$(dirname "$0")/.."
out=build/seq
mkdir -p "$out"
status=0

# Compile and run one testbench, and pass on its figure, which must be
# printed exactly once
run_bench() {
  local bench=$1 figure=$2
  echo "seq: compiling $bench"
  if ! iverilog -g2012 -o "$out/$bench.vvp" rtl/midcol_seq.sv "tb/$bench.sv"; then
    echo "seq: $bench does not compile"
    status=1
    return
  fi
  echo "seq: running $bench"
  vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1
  cat "$out/$bench.log"
  if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$out/$bench.log")" != 1 ]; then
    echo "seq: $bench did not report $figure"
    status=1
  fi
}

# Check the timing tables with hold at every phase, then the reset
run_bench midcol_seq_tb failures
run_bench midcol_seq_reset_tb unknown_outputs
exit $status
