#!/usr/bin/env bash
set -euo pipefail
cp "$(dirname "$0")"/flow_slow_worse/* "$FLOW_WORK"
echo "finish"
