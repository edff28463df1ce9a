#!/usr/bin/env bash
# Houlux sequencer bench: compiles and runs the Icarus reset test and the self-checking bench around the model.
# Prints unknown_outputs (tests/sequencer_reset_tb.sv) and failures (tests/sequencer_tb.sv). Works in $SIGNOFF_DIR
# if set, else build/sequencer; exits non-zero when a tool or file is missing, a compilation or a simulation fails,
# or a figure is not printed. A failed case is a figure (failures > 0), not an error of this script.
# The model's parameters: as a signoff command bench ($SIGNOFF_HEADER and $SIGNOFF_NETLIST set), made here at the
# corner by the model bench's parameter step (python3 -m houlux.model params) and compared with the committed
# tests/cases/channel_model_CORNER.params where one exists (a difference beyond the parameter's tolerance, set by
# its effect on OUT, fails, naming the parameter); the bench then runs on the parameters made here. Outside signoff (make logic): $MODEL_PARAMS, or
# the committed tt file, as it stands.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sequencer}
fail() { echo "run_sequencer: $*" >&2; exit 1; }

for tool in iverilog vvp; do command -v "$tool" >/dev/null || fail "$tool is not installed"; done
for file in rtl/sequencer.sv rtl/channel_model.sv tests/sequencer_reset_tb.sv tests/sequencer_tb.sv; do
  [ -f "$root/$file" ] || fail "no $file"
done
mkdir -p "$work"
cd "$work"

if [ -n "${SIGNOFF_HEADER:-}" ] && [ -n "${SIGNOFF_NETLIST:-}" ]; then
  [ -z "${MODEL_PARAMS:-}" ] || fail "MODEL_PARAMS is set in a signoff run: the bench makes its own parameters"
  committed=$root/tests/cases/channel_model_${SIGNOFF_CORNER:?}.params
  if [ -f "$committed" ]; then
    (cd "$root" && python3 -m houlux.model params --against "$committed") || fail "the model's parameter step failed"
  else
    (cd "$root" && python3 -m houlux.model params) || fail "the model's parameter step failed"
    echo "run_sequencer: no committed parameters at $SIGNOFF_CORNER; the bench runs on those made here"
  fi
  params=$work/channel_model.params
else
  params=${MODEL_PARAMS:-$root/tests/cases/channel_model_tt.params}
  echo "run_sequencer: model parameters from $params, as they stand (not made in this run)"
fi
[ -f "$params" ] || fail "no model parameter file $params"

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
