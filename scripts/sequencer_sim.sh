#!/usr/bin/env bash
# Sequencer benches in Icarus
set -u

build=build/sequencer_sim
mkdir -p "$build" || exit 1

for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null; then
    echo "sequencer_sim: $tool not found" >&2
    exit 1
  fi
done

# Build and run one bench, then print its figure line
run_bench() {
  local name=$1 figure=$2
  shift 2
  local log=$build/$name.log

  echo "sequencer_sim: building $name"
  if ! iverilog -g2012 -o "$build/$name.vvp" "$@" >"$build/$name.build.log" 2>&1; then
    sed 's/^/  /' "$build/$name.build.log" >&2
    echo "sequencer_sim: build of $name failed" >&2
    return 1
  fi

  echo "sequencer_sim: running $name"
  rm -f "$log"
  if ! vvp -n "$build/$name.vvp" >"$log" 2>&1; then
    sed 's/^/  /' "$log" >&2
    echo "sequencer_sim: $name did not finish" >&2
    return 1
  fi
  grep -v "^$figure = " "$log" | grep -v '\$finish called' | sed 's/^/  /'

  # Accept exactly one figure line holding a whole number
  local lines
  lines=$(grep -E "^$figure = [0-9]+$" "$log")
  if [ "$(grep -c . <<<"$lines")" -ne 1 ]; then
    echo "sequencer_sim: $name printed no single $figure line" >&2
    return 1
  fi
  FIGURES+=("$lines")
}

FIGURES=()
run_bench sequencer_tb failures \
  tb/sequencer_tb.sv tb/converter_model.sv rtl/sequencer.sv || exit 1
run_bench sequencer_reset_tb reset_unknowns \
  tb/sequencer_reset_tb.sv rtl/sequencer.sv || exit 1

printf '%s\n' "${FIGURES[@]}"
