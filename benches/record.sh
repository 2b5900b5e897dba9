#!/usr/bin/env bash
# Records runs outside CI: "crossings" writes doc/crossings.md and "mismatch" writes doc/mismatch.md.
set -euo pipefail
cd "$(dirname "$0")/.."

# ONE RUN
# Prints the figures and signoff's row table of one bench run, or the failure with its last lines.
run() {
    local config=$1 bench=$2 corner=$3 log=$4
    shift 4
    local status=0
    signoff sim "$config" "$bench" --corner "$corner" "$@" > "$log" 2>&1 || status=$?
    echo
    echo "### $bench"
    echo
    if [ "$status" -ne 0 ]; then
        echo "The run failed (exit $status). Its last lines:"
        echo
        echo '```'
        tail -n 5 "$log"
        echo '```'
        return
    fi
    echo '```'
    grep "^$bench $corner" "$log" || echo "$bench $corner: no figures printed"
    echo '```'
    echo
    local name
    name=$(basename "$config" .toml)
    cat "build/signoff/$name.sim.$bench/spec/table.md"
}

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's ranges, no mismatch.
crossings() {
    local out=build/crossings config=build/crossings/crossings.toml
    mkdir -p "$out"
    # name, process, supply, temperature, passives
    local corners="ff_hot_lowv_plow:ff:1.62:105:low
ff_hot_lowv_phigh:ff:1.62:105:high
ss_cold_lowv_plow:ss:1.62:-40:low
ss_hot_lowv_plow:ss:1.62:105:low
ss_hot_highv_plow:ss:1.98:105:low
ff_cold_lowv_phigh:ff:1.62:-40:high
ff_cold_highv_phigh:ff:1.98:-40:high"
    echo 'include = "signoff/lna.toml"' > "$config"
    while IFS=: read -r name process vdd temp passives; do
        printf '\n[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\nres = "%s"\ncap = "%s"\n' \
            "$name" "$process" "$vdd" "$temp" "$passives" "$passives" >> "$config"
    done <<< "$corners"

    echo "# Crossing runs"
    echo
    echo "Written by benches/record.sh (\`make crossings\`) from \`signoff sim\` of each bench at each crossing, one run each, no mismatch."
    echo "In the Status column, \"met\" is on the extracted layout and \"met on the schematic\" on the leaf schematics, which bias_op, replica_op and loop always join."
    echo "Rows are the specification's and the project's own, judged by signoff; the bench line lists every figure printed."
    while IFS=: read -r name process vdd temp passives; do
        echo
        echo "## $name: $process, $vdd V, $temp C, passives $passives"
        for bench in bias_op replica_op supply loop ac noise ac_2g4 noise_2g4 band stability model; do
            run "$config" "$bench" "$name" "$out/$name.$bench.log" --samples 0
        done
    done <<< "$corners"
}

# MISMATCH
mismatch() {
    local out=build/mismatch samples=300
    mkdir -p "$out"
    echo "# Mismatch runs"
    echo
    echo "Written by benches/record.sh (\`make mismatch\`) from \`signoff sim signoff/lna.toml BENCH --corner tt --samples $samples\`, fixed seeds."
    echo "The rows in CI use 20 samples; these runs use $samples. ac is the 1 GHz band and ac_2g4 the 2.4 GHz band. In the Status column, \"met\" is on the extracted layout and \"met on the schematic\" on the leaf schematics, which replica_op always joins."
    for bench in ac ac_2g4 replica_op; do
        run signoff/lna.toml "$bench" tt "$out/$bench.log" --samples "$samples"
    done
}

case "${1:-}" in
    crossings) crossings > doc/crossings.md; echo "wrote doc/crossings.md" ;;
    mismatch) mismatch > doc/mismatch.md; echo "wrote doc/mismatch.md" ;;
    *) echo "usage: $0 crossings|mismatch" >&2; exit 2 ;;
esac
