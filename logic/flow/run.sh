#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$root/build/logic/flow}
config=$root/logic/flow/config.mk

# abc hangs under a dumb terminal with a long TMPDIR
export TMPDIR=/tmp
if [[ -z "${TERM:-}" || "$TERM" == dumb ]]; then export TERM=xterm; fi
export NUM_CORES=${NUM_CORES:-2}
if (( NUM_CORES > 2 )); then NUM_CORES=2; fi

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "error: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2
  exit 2
fi

# FLOW
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "error: the flow stopped, see $work/flow.log" >&2
  exit 2
fi

# FIGURES
exec python3 "$root/logic/flow/figures.py" "$work"
