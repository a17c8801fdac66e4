#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts of the kit}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

mkdir -p "$work"
cd "$work"

# abc hangs in a long TMPDIR when TERM is unset or dumb
export TMPDIR=/tmp
export PYTHONDONTWRITEBYTECODE=1
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=base "${@:-finish}"
