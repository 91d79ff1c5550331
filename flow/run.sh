#!/bin/sh
# Run the HOOT logic through the stock flow

set -eu

if [ $# -lt 1 ]; then
  echo "usage: $0 WORK_DIR [VARIABLE=VALUE ...]" >&2
  exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "FLOW_HOME does not hold the OpenROAD flow" >&2
  exit 2
fi

flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift

# Keep TMPDIR short, because abc hangs on a long one without a terminal
export TMPDIR=/tmp

# Run from the work folder, so that nothing lands in the flow's tree
cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  "$@" finish
