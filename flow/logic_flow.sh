#!/usr/bin/env bash
set -euo pipefail

design=${1:?usage: logic_flow.sh DESIGN}
root=$(cd "$(dirname "$0")/.." && pwd)
[ -f "$root/flow/$design/config.mk" ] || { echo "logic_flow: no flow/$design/config.mk" >&2; exit 1; }
run=$(mkdir -p "${SIGNOFF_DIR:-$root/build/${design}_flow}" && cd "${SIGNOFF_DIR:-$root/build/${design}_flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"

# run folder
rm -rf "$run/config" "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/signoff"
mkdir -p "$run/config" "$run/signoff"
cp "$root"/flow/common/{common.mk,tracks.tcl,fastroute.tcl,fill.tcl} "$root/flow/$design"/* "$run/config/"
export LOGIC_DESIGN=$design
export LOGIC_ROOT=$root
export LOGIC_CONFIG="$run/config"
export LOGIC_RUN="$run"

# stock flow to the routed design, two threads
make -C "$run" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$run/config/config.mk" WORK_HOME="$run" NUM_CORES=2 \
    route > "$run/flow.log" 2>&1 || { tail -40 "$run/flow.log" >&2; echo "logic_flow: the stock flow failed on $design" >&2; exit 1; }

# parasitics and netlist of the routed design
openroad -no_init -no_splash -threads 2 -exit "$root/flow/common/extract.tcl" > "$run/signoff/extract.log" 2>&1 \
    || { tail -20 "$run/signoff/extract.log" >&2; echo "logic_flow: extraction failed on $design" >&2; exit 1; }

# timing one corner at a time, power at typical
for corner in slow fast typ; do
    LOGIC_CORNER=$corner sta -no_init -no_splash -threads 1 -exit "$root/flow/common/sta.tcl" > "$run/signoff/sta_$corner.log" 2>&1 \
        || { tail -20 "$run/signoff/sta_$corner.log" >&2; echo "logic_flow: OpenSTA failed on $design at $corner" >&2; exit 1; }
done

python3 "$root/flow/common/figures.py" "$run" "$design"

# cpu seconds of every tool run above
times > "$run/signoff/times.txt"
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "flow_cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$run/signoff/times.txt"
