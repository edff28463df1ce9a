#!/usr/bin/env bash
# Houlux sequencer bench: compiles and runs the Icarus reset test and the self-checking bench around the model.
# Prints unknown_outputs (tests/sequencer_reset_tb.sv) and failures (tests/sequencer_tb.sv). Works in $SIGNOFF_DIR
# if set, else build/sequencer; exits non-zero when a tool or file is missing, a compilation or a simulation fails,
# or a figure is not printed. A failed case is a figure (failures > 0), not an error of this script.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sequencer}
params=${MODEL_PARAMS:-$root/tests/cases/channel_model_tt.params}
fail() { echo "run_sequencer: $*" >&2; exit 1; }

for tool in iverilog vvp; do command -v "$tool" >/dev/null || fail "$tool is not installed"; done
for file in rtl/sequencer.sv rtl/channel_model.sv tests/sequencer_reset_tb.sv tests/sequencer_tb.sv; do
  [ -f "$root/$file" ] || fail "no $file"
done
[ -f "$params" ] || fail "no model parameter file $params"
mkdir -p "$work"
cd "$work"

iverilog -g2012 -Wall -o reset.vvp "$root/tests/sequencer_reset_tb.sv" "$root/rtl/sequencer.sv" ||
  fail "the reset test does not compile"
iverilog -g2012 -Wall -DMODEL_PARAMS="\"$params\"" -o bench.vvp \
  "$root/tests/sequencer_tb.sv" "$root/rtl/sequencer.sv" "$root/rtl/channel_model.sv" ||
  fail "the bench does not compile"

vvp -n reset.vvp >reset.log 2>&1 || { cat reset.log; fail "the reset test failed to run"; }
cat reset.log
vvp -n bench.vvp >bench.log 2>&1 || { cat bench.log; fail "the bench failed to run"; }
cat bench.log

grep -Eq '^unknown_outputs = [0-9]+$' reset.log || fail "the reset test printed no unknown_outputs"
grep -Eq '^failures = [0-9]+$' bench.log || fail "the bench printed no failures"
