#!/bin/sh
# slice_logic through the stock OpenROAD flow: flow/run.sh WORK_FOLDER [TARGET...]
set -e
: "${FLOW_HOME:?the stock flow's folder FLOW_HOME is not set}"
here=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "$1")
shift
mkdir -p "$work"
cd "$work"
# a calling make's variables stay out of the flow's own
unset MAKEFLAGS MFLAGS MAKELEVEL
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-4}" "$@"
