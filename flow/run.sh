#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/build/flow
export PROJECT_ROOT=$root
# yosys-abc hangs with a long TMPDIR or no terminal
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

rm -rf "$run"
mkdir -p "$run"
cd "$run"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 > flow.log 2>&1 || {
  tail -40 flow.log >&2
  echo "flow: make failed, see $run/flow.log" >&2
  exit 1
}

# timing of the routed result, one Liberty corner and clk high time in each session
results=$run/results/sky130hd/dac_decoder/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
  for high in 1.8 2.2; do
    name=${corner%%:*}_$high
    CLOCK_HIGH_NS=$high RESULTS=$results LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib \
      openroad -no_init -exit "$root/flow/report.tcl" > "$name.log" 2>&1 || {
      tail -20 "$name.log" >&2
      echo "flow: timing report at ${corner%%:*}, clk high $high ns failed" >&2
      exit 1
    }
    grep -E '^(setup_slack_ns|hold_slack_ns|clock_to_output_(late|early)_ns) = |^(output_cell|line) ' "$name.log" > "$name.txt" || true
  done
done

cd "$root"
python3 tools/flow_figures.py "$run" "$@"
