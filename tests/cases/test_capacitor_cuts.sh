#!/usr/bin/env bash
# Each cut is patched into a copy of the project and the core response bench
# is run on it at tt. A case passes when the core bandwidth leaves the
# core_bandwidth row (9 to 11 kHz), so that the cut is caught. signoff sim
# exits non-zero when a row is missed, so a run is judged by its figure.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
low=9.0
high=11.0

run_cut() {
    local cut=$1
    local copy=$work/$cut
    mkdir -p "$copy/build"
    (cd "$root" && cp -r Makefile bench design layout netlist rules signoff tcl tests "$copy/") &&
        cp -r "$root/build/gds" "$copy/build/" &&
        (cd "$copy" && patch -p1 --quiet <"tests/faults/$cut.patch") &&
        (cd "$copy" && tclsh design/check_sizes.tcl netlist/biquad_core.spice design/sizes.tcl >/dev/null) &&
        { (cd "$copy" && signoff sim signoff/biquad_lpf.toml core_response --samples 0 --corner tt \
            --out build/signoff/cut >"$work/$cut.log" 2>&1); true; }
}

# the Cs2 cut of the fault list is the case that the row is known to catch
cuts=(sampling_cap_cut cs1_cut cs3_cut)
pids=()
for cut in "${cuts[@]}"; do
    run_cut "$cut" &
    pids+=($!)
done

for index in "${!cuts[@]}"; do
    cut=${cuts[$index]}
    if ! wait "${pids[$index]}"; then
        echo "FAIL ${cut}_run"
        tail -5 "$work/$cut.log" 2>/dev/null
        continue
    fi
    bandwidth=$(grep -o 'bandwidth_khz=[-0-9.eE+]*' "$work/$cut.log" | head -1 | cut -d= -f2)
    if [ -z "$bandwidth" ]; then
        echo "FAIL ${cut}_run"
        echo "no bandwidth_khz in the output of the core response bench"
        continue
    fi
    echo "$cut: core bandwidth $bandwidth kHz"
    if awk -v b="$bandwidth" -v lo="$low" -v hi="$high" 'BEGIN {exit !(b < lo || b > hi)}'; then
        echo "PASS $cut"
    else
        echo "FAIL $cut"
    fi
done
