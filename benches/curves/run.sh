#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

out=build/curves
config=$out/curves.toml
spec_corners="tt slow_hot slow_cold fast_cold"

# SWEEP POINTS
# name:temperature:supply, all tt with typical passives; tt itself stands for 27 C and 1.8 V
points="temp_minus40:-40:1.8
temp_minus20:-20:1.8
temp_0:0:1.8
temp_50:50:1.8
temp_75:75:1.8
temp_105:105:1.8
supply_1v62:27:1.62
supply_1v71:27:1.71
supply_1v89:27:1.89
supply_1v98:27:1.98"

# LAYOUT
# Every deck simulates the extracted lna, so a missing or stale GDS would give curves of another layout.
if [ ! -f build/layout/lna.gds ]; then
    echo "curves: build/layout/lna.gds is missing; run make layout first" >&2
    exit 1
fi
stale=$(find layout -name '*.py' -newer build/layout/lna.gds | head -n 1)
if [ -n "$stale" ]; then
    echo "curves: build/layout/lna.gds is older than $stale; run make layout first" >&2
    exit 1
fi

# CONFIGURATION
rm -rf "$out"
mkdir -p "$out"
{
    echo 'include = "signoff/lna.toml"'
    for bench in gain_sweep nf_sweep gain_sweep_2g4 nf_sweep_2g4 startup band_step; do
        printf '\n[[bench]]\nname = "%s"\ndeck = "benches/curves/%s.sp"\n' "$bench" "$bench"
    done
    while IFS=: read -r name temp vdd; do
        printf '\n[[corner]]\nname = "%s"\nprocess = "tt"\nvdd = %s\ntemp = %s\n' "$name" "$vdd" "$temp"
    done <<< "$points"
} > "$config"

# ONE RUN
# Runs BENCH at CORNER, keeps its log in $out/BENCH/CORNER, and fails unless the run wrote FILE.
# Each run empties build/signoff/curves.sim.BENCH, so what is kept is copied out before the next.
sim() {
    local bench=$1 corner=$2 file=$3
    local run=build/signoff/curves.sim.$bench/spec/$bench/$corner keep=$out/$bench/$corner
    mkdir -p "$keep"
    if ! signoff sim "$config" "$bench" --corner "$corner" --samples 0 > "$keep/sim.log" 2>&1; then
        echo "curves: $bench at $corner failed:" >&2
        head -n 3 "$keep/sim.log" >&2
        return 1
    fi
    if [ ! -s "$run/$file" ]; then
        echo "curves: $bench at $corner wrote no $run/$file" >&2
        return 1
    fi
}

# ONE BENCH, CORNER AFTER CORNER
lane() {
    local bench=$1 corner run keep
    shift
    for corner in "$@"; do
        run=build/signoff/curves.sim.$bench/spec/$bench/$corner
        keep=$out/$bench/$corner
        sim "$bench" "$corner" "$bench.txt" || return 1
        cp "$run/$bench.txt" "$run/run.log" "$keep/"
        grep "^$bench $corner:" "$keep/sim.log" || true
    done
}

# MODEL, CORNER AFTER CORNER
# The model bench makes the corner's parameters, and benches/model/frequency.sv solves the model with them
# over frequency in both bands, for the comparison with the transistors' gain sweeps.
model_lane() {
    local corner run keep
    for corner in "$@"; do
        run=build/signoff/curves.sim.model/spec/model/$corner
        keep=$out/model/$corner
        sim model "$corner" lna_params.svh || return 1
        cp "$run/lna_params.svh" "$keep/"
        if ! iverilog -g2012 -I "$keep" -o "$keep/frequency.vvp" model/lna.sv benches/model/frequency.sv \
                > "$keep/iverilog.log" 2>&1 || ! vvp -n "$keep/frequency.vvp" > "$keep/model.txt" 2> "$keep/vvp.log"; then
            echo "curves: the model's frequency sweep at $corner failed; see $keep" >&2
            return 1
        fi
        grep "^model $corner:" "$keep/sim.log" || true
    done
}

# RUNS
# One lane per bench, the longest first, and three at once at most, since the machine is shared.
# After a failure no further lane starts, and the ones running finish.
sweep_corners="$spec_corners $(cut -d: -f1 <<< "$points" | tr '\n' ' ')"
lanes="startup:$spec_corners
band_step:$spec_corners
gain_sweep:$sweep_corners
nf_sweep:$spec_corners
gain_sweep_2g4:$spec_corners
nf_sweep_2g4:$spec_corners
model:$spec_corners"

failed=0
running=0
while IFS=: read -r bench corners; do
    if [ "$running" -eq 3 ]; then
        wait -n || failed=1
        running=$((running - 1))
    fi
    if [ "$failed" -ne 0 ]; then
        break
    fi
    if [ "$bench" = model ]; then
        model_lane $corners < /dev/null &
    else
        lane "$bench" $corners < /dev/null &
    fi
    running=$((running + 1))
done <<< "$lanes"
while [ "$running" -gt 0 ]; do
    wait -n || failed=1
    running=$((running - 1))
done
if [ "$failed" -ne 0 ]; then
    echo "curves: a run failed, no plots written" >&2
    exit 1
fi
