#!/usr/bin/env bash
# The duty-cycle generator's own checks in Icarus: the self-checking bench against the reference
# model (failures) and the reset test (reset_unknowns). Both are built and run in $SIGNOFF_DIR
# (build/logic outside signoff). Exits 1, with no figure for that bench, if a build or a run
# fails or a bench did not reach its completion line.
set -uo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
: "${PYTHON:=python3}"
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
status=0

# bench NAME FIGURE SOURCES...: compile, run, read the figure from the log
bench() {
  local name=$1 figure=$2
  shift 2
  local log=$out/$name.log
  rm -f "$out/$name.vvp" "$log"
  if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/$name.vvp" "$@" > "$out/$name.build.log" 2>&1; then
    cat "$out/$name.build.log"
    echo "logic: $name did not compile"
    status=1
    return
  fi
  if ! vvp -n "$out/$name.vvp" > "$log" 2>&1; then
    tail -n 20 "$log"
    echo "logic: $name stopped with an error, see $log"
    status=1
    return
  fi
  grep -E '^(FAIL|UNKNOWN) ' "$log" | head -n 20 | sed 's/ = / is /g'
  grep -E "^$name: " "$log"
  "$PYTHON" "$root/tb/figure.py" "$log" --name "$figure" --done "$name: complete" || status=1
}

bench np_dutygen_tb failures \
  rtl/np_dutygen.sv tb/np_dutygen_model.sv tb/np_dutygen_tb.sv
bench np_dutygen_reset_tb reset_unknowns \
  rtl/np_dutygen.sv tb/np_dutygen_reset_tb.sv
exit $status
