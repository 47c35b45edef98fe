#!/usr/bin/env bash
# Stock ORFS flow of terda_sequencer into OUTPUT, for example flow/run.sh build/flow synth (default finish)
set -euo pipefail
flow_dir=$(cd "$(dirname "$0")" && pwd)
output=$(mkdir -p "${1:-build/flow}" && cd "${1:-build/flow}" && pwd)
shift || true
targets=("$@")
if [ ${#targets[@]} -eq 0 ]; then
    targets=(finish)
fi

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# A calling make's flags (CORNER=, -j) must not reach the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

# WORK_HOME keeps results, logs, reports and objects under the output folder
make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$output" \
    NUM_CORES=2 \
    "${targets[@]}"
