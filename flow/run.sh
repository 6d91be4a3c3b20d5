#!/bin/sh
# usage: flow/run.sh FOLDER
set -eu

flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    "$work/logs/asap7/quadrant_ctrl/base/6_report.log"
