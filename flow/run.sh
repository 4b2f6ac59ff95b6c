#!/bin/sh
# Stock ORFS flow of moltick_logic into WORK_HOME ($1); further arguments go to make
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
shift

# The machine's PDK names another kit, and the platform is set by the design configuration.
exec env -u PDK make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
