#!/usr/bin/env bash
echo "[ERROR GRT-0116] Global routing finished with congestion."
exit 2
