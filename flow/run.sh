#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-}
while [ $# -gt 0 ]; do
    case "$1" in
        --out) out=$2; shift 2 ;;
        *) echo "unknown option $1" >&2; exit 2 ;;
    esac
done
if [ -z "$out" ]; then
    echo "no work folder: give --out or set SIGNOFF_DIR" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

# Yosys's abc hangs with a long TMPDIR, so the flow gets /tmp.
export BEDEIT_ROOT=$root
flow() {
    (cd "$out" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/sequencer/config.mk" WORK_HOME="$out" NUM_CORES=2 "$@")
}

# FLOW
start=$(date +%s)
if ! flow > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    echo "the flow failed, see $out/flow.log" >&2
    exit 1
fi
echo "flow took $(( $(date +%s) - start )) s on 2 cores" >&2

# REPORT
slow_lib=$(flow -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
fast_lib=$(flow -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
cd "$root"
python3 -m bedeit.flow_report --work "$out" --slow-lib "$slow_lib" --fast-lib "$fast_lib"
