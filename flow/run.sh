#!/bin/bash
set -euo pipefail

work=${1:?usage: flow/run.sh WORK_DIR}
root=$(realpath "$(dirname "$0")/..")

work=$(realpath -m "$work")
# results go outside the sources, or under the ignored build folder
case "$work/" in
  "$root"/build/*) ;;
  "$root"/*) echo "flow/run.sh: the work folder must be outside the source tree" >&2; exit 2 ;;
esac

mkdir -p "$work"

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp
export SEQUENCER_ROOT=$root

make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; exit 1; }
