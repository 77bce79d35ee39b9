#!/bin/sh
# usage: flow/run.sh OUTPUT_FOLDER
set -eu

flow=$(cd "$(dirname "$0")" && pwd)
out=$(realpath -m "$1")

rm -rf "$out"
mkdir -p "$out"
cd "$out"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$out" NUM_CORES=2 finish
