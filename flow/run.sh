#!/bin/sh
set -eu

if [ -z "${FLOW_HOME:-}" ]; then
    echo "run.sh: FLOW_HOME is not set; it must name OpenROAD-flow-scripts' flow folder" >&2
    exit 1
fi
for tool in make yosys openroad klayout nproc; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "run.sh: $tool is not on PATH" >&2
        exit 1
    fi
done

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Yosys's ABC hangs under a long TMPDIR.
export TMPDIR=/tmp
# OpenMP threads that spin while they wait took placement from 0.4 s to 55 s on a loaded machine.
export OMP_WAIT_POLICY=passive
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$(nproc)" "$@"
