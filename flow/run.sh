#!/bin/sh
# The encoder through the stock OpenROAD flow, finish and the flow's KLayout DRC, into the folder
# given (default build/flow), emptied first: its name must end in "flow".
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
case $work in
  */flow) ;;
  *) echo "flow/run.sh: $work does not end in /flow" >&2; exit 1 ;;
esac
: "${FLOW_HOME:?FLOW_HOME is not set}"
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PYRAC_ROOT="$root" WORK_HOME="$work" \
  finish drc
