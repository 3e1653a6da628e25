#!/usr/bin/env bash
# Control logic through the stock flow
set -euo pipefail

usage="usage: flow/run.sh [--synth] [WORK_DIR], WORK_DIR defaulting to \$SIGNOFF_DIR"
target=all
if [ "${1:-}" = "--synth" ]; then
  target=synth
  shift
fi
[ $# -le 1 ] || { echo "$usage" >&2; exit 2; }
work=${1:-${SIGNOFF_DIR:-}}
[ -n "$work" ] || { echo "$usage" >&2; exit 2; }

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "$work")
orfs="$work/orfs"
python=${PYTHON:-python3}

# Check the tools and the platform
: "${FLOW_HOME:?FLOW_HOME is not set}"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "$FLOW_HOME holds no ihp-sg13g2 platform" >&2; exit 1; }
for tool in yosys openroad; do
  command -v "$tool" >/dev/null || { echo "$tool is not on PATH" >&2; exit 1; }
done

# Start from an empty run folder, so that no stale result is read
rm -rf "$orfs"
mkdir -p "$orfs"

# Run on two cores, to share the machine with other benches. The stock flow gets none of
# a calling make's job flags, because its targets lose their order under them.
flow_make() {
  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 "$@"
}

echo "flow: $target in $orfs" >&2
if ! flow_make "$target" >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: make $target failed, see $work/flow.log" >&2
  exit 1
fi
[ "$target" = synth ] && exit 0

# Report slack at each corner on the routed design
echo "flow: timing the routed design" >&2
if ! flow_make run RUN_SCRIPT="$root/flow/report.tcl" >"$work/report.log" 2>&1; then
  tail -n 30 "$work/report.log" >&2
  echo "flow: the timing report failed, see $work/report.log" >&2
  exit 1
fi

reports="$orfs/reports/ihp-sg13g2/lna_ctrl/base"
logs="$orfs/logs/ihp-sg13g2/lna_ctrl/base"
cd "$root"
PYTHONPATH="$root" "$python" -m flow.figures \
  --slack "$reports/lna_ctrl_slack.rpt" \
  --drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log"
