#!/bin/sh
# ash_ctrl through the kit's stock OpenROAD flow, in build/flow (under signoff, in its run folder)
# up to make finish: the flow's `make lvs` fails as installed on ihp-sg13g2, so it is left out
set -e
ROOT=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
WORK=$ROOT/build/flow
[ -n "$SIGNOFF_DIR" ] && WORK=$SIGNOFF_DIR/flow
rm -rf "$WORK" && mkdir -p "$WORK"
cd "$WORK"
# yosys-abc hangs with TERM unset or dumb and a long TMPDIR
export TMPDIR=/tmp TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm
export ASH_ROOT=$ROOT NUM_CORES=2
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
     FLOW_HOME="$FLOW_HOME" finish > flow.log 2>&1; then
  tail -40 flow.log >&2
  echo "the flow failed ($WORK/flow.log)" >&2
  exit 1
fi
# figures from the flow's reports
PY=python3
[ -x "$ROOT/build/venv/bin/python" ] && PY=$ROOT/build/venv/bin/python
cd "$ROOT" && exec "$PY" -m meas.flow "$WORK"
