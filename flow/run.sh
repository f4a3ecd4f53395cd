#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "no OpenROAD flow Makefile in $FLOW_HOME" >&2; exit 1; }
for tool in yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# Yosys's abc hangs with a long TMPDIR or a dumb terminal.
export TMPDIR=/tmp
if [ "${TERM:-dumb}" = dumb ]; then
  export TERM=xterm
fi

work=$PWD/build/flow
rm -rf "$work"
mkdir -p "$work"

make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$PWD/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  "$@"
