#!/usr/bin/env bash
# Sequencer testbench and reset test
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
status=0

# Compile and run one bench, then pass on its count
run_bench() {
  local name=$1 figure=$2 top=$3
  shift 3
  local log=$work/$name.log count
  echo "logic: compiling $name" >&2
  if ! iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$work/$name.vvp" "$@" >"$work/$name.compile.log" 2>&1; then
    cat "$work/$name.compile.log" >&2
    echo "logic: $name does not compile" >&2
    return 1
  fi
  echo "logic: running $name" >&2
  if ! vvp -n "$work/$name.vvp" >"$log" 2>&1; then
    cat "$log" >&2
    echo "logic: $name did not finish" >&2
    return 1
  fi
  sed "/^$figure = /d" "$log" >&2
  count=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log")
  if [ "$(printf '%s\n' "$count" | grep -c .)" -ne 1 ]; then
    echo "logic: $name printed no single count of $figure" >&2
    return 1
  fi
  echo "$figure = $count"
}

run_bench sequencer_tb failures sequencer_tb \
  "$root/rtl/sequencer.sv" "$root/model/tomlux_column.sv" "$root/tests/logic/sequencer_tb.sv" || status=1
run_bench sequencer_reset_tb unknown_outputs sequencer_reset_tb \
  "$root/rtl/sequencer.sv" "$root/tests/logic/sequencer_reset_tb.sv" || status=1
exit $status
