#!/bin/sh
# The MCU-side top with the macro through the stock OpenROAD flow to its final report, into the
# folder given (default build/integration), emptied first: its name must end in "integration".
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$root/build/integration}
case $work in
  */integration) ;;
  *) echo "flow/integration/run.sh: $work does not end in /integration" >&2; exit 1 ;;
esac
: "${FLOW_HOME:?FLOW_HOME is not set}"
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/integration/config.mk" PYRAC_ROOT="$root" \
  WORK_HOME="$work" finish
