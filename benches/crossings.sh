#!/usr/bin/env bash
# Writes doc/crossings.md: each block's shortest bench at the crossings of the specification's ranges.
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/crossings
mkdir -p "$out"
config=$out/crossings.toml
record=doc/crossings.md
benches="bias_op replica_op supply loop ac noise"

# CROSSING CORNERS
# name, process, supply, temperature, passives
crossings="ff_hot_lowv_plow:ff:1.62:105:low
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
done <<< "$crossings"

# RUNS
{
    echo "# Crossing runs"
    echo
    echo "Written by benches/crossings.sh (\`make crossings\`) from \`signoff sim\` of each bench at each crossing, one run each, no mismatch."
    echo "The Status column says whether the run simulated the schematic or the extracted layout."
    echo "Rows are the specification's and the project's own, judged by signoff; the bench line lists every figure printed."
    while IFS=: read -r name process vdd temp passives; do
        echo
        echo "## $name: $process, $vdd V, $temp C, passives $passives"
        for bench in $benches; do
            log=$out/$name.$bench.log
            status=0
            signoff sim "$config" "$bench" --corner "$name" --samples 0 > "$log" 2>&1 || status=$?
            echo
            echo "### $bench"
            echo
            if [ "$status" -ne 0 ]; then
                echo "The run failed (exit $status). Its last lines:"
                echo
                echo '```'
                tail -n 5 "$log"
                echo '```'
                continue
            fi
            echo '```'
            grep "^$bench $name:" "$log" || echo "$bench $name: no figures printed"
            echo '```'
            echo
            table=build/signoff/crossings.sim.$bench/spec/table.md
            if [ -s "$table" ]; then cat "$table"; else echo "No row reads this bench."; fi
        done
    done <<< "$crossings"
} > "$record"
echo "wrote $record"
