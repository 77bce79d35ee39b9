#!/bin/sh
# usage: flow/run.sh OUTPUT_FOLDER [CONFIG]
set -eu

flow=$(cd "$(dirname "$0")" && pwd)
out=$(realpath -m "$1")
config=$(realpath "${2:-$flow/config.mk}")

rm -rf "$out"
mkdir -p "$out"
cd "$out"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$out" NUM_CORES=2 finish
