#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

out=build/linearity
corners="tt slow_hot slow_cold fast_cold"
rm -rf "$out"
mkdir -p "$out"

# MODEL AT EACH CORNER
# The model bench makes the corner's parameters; the sweep runs the model with them in Icarus.
for corner in $corners; do
    signoff sim signoff/lna.toml model --corner "$corner" > "$out/model.$corner.log" 2>&1 || {
        echo "linearity: the model bench failed at $corner; see $out/model.$corner.log" >&2
        exit 1
    }
    run=build/signoff/lna.sim.model/spec/model/$corner
    [ -f "$run/lna_params.svh" ] || { echo "linearity: no parameters in $run" >&2; exit 1; }
    mkdir -p "$out/$corner"
    cp "$run/lna_params.svh" "$out/$corner/"
    iverilog -g2012 -I "$out/$corner" -o "$out/$corner/linearity.vvp" model/lna.sv benches/model/linearity.sv
    vvp -n "$out/$corner/linearity.vvp" +band=0 > "$out/sweep.$corner.txt"
    vvp -n "$out/$corner/linearity.vvp" +band=1 > "$out/sweep_2g4.$corner.txt"
done

# TRANSISTORS AT TT
for bench in twotone twotone_2g4; do
    signoff sim signoff/lna.toml $bench --corner tt > "$out/$bench.tt.log" 2>&1 || {
        echo "linearity: the $bench bench failed; see $out/$bench.tt.log" >&2
        exit 1
    }
done
