#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(mkdir -p "${SIGNOFF_DIR:-$root/build/dwa_flow}" && cd "${SIGNOFF_DIR:-$root/build/dwa_flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"

# run folder
rm -rf "$run/config" "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/signoff"
mkdir -p "$run/config" "$run/signoff"
cp "$root"/flow/dwa/{config.mk,dwa.sdc,tracks.tcl,fastroute.tcl,fill.tcl} "$run/config/"
export DWA_CONFIG_DIR="$run/config"
export DWA_RTL="$root/rtl/dwa.sv"
export DWA_RUN="$run"

# stock flow to the routed design, two threads
make -C "$run" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$run/config/config.mk" WORK_HOME="$run" NUM_CORES=2 \
    route > "$run/flow.log" 2>&1 || { tail -40 "$run/flow.log" >&2; echo "dwa_flow: the stock flow failed" >&2; exit 1; }

# parasitics and netlist of the routed design
openroad -no_init -no_splash -threads 2 -exit "$root/flow/dwa/extract.tcl" > "$run/signoff/extract.log" 2>&1 \
    || { tail -20 "$run/signoff/extract.log" >&2; echo "dwa_flow: extraction failed" >&2; exit 1; }

# timing one corner at a time, power at typical
for corner in slow fast typ; do
    DWA_CORNER=$corner sta -no_init -no_splash -threads 1 -exit "$root/flow/dwa/sta.tcl" > "$run/signoff/sta_$corner.log" 2>&1 \
        || { tail -20 "$run/signoff/sta_$corner.log" >&2; echo "dwa_flow: OpenSTA failed at $corner" >&2; exit 1; }
done

python3 "$root/flow/dwa/figures.py" "$run"

# cpu seconds of every tool run above
times > "$run/signoff/times.txt"
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "flow_cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$run/signoff/times.txt"
