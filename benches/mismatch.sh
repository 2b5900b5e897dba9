#!/usr/bin/env bash
# Writes doc/mismatch.md: the ac and replica_op benches at tt over 300 fixed-seed mismatch samples.
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/mismatch
mkdir -p "$out"
record=doc/mismatch.md
samples=300

{
    echo "# Mismatch runs"
    echo
    echo "Written by benches/mismatch.sh (\`make mismatch\`) from \`signoff sim signoff/lna.toml BENCH --corner tt --samples $samples\`, fixed seeds."
    echo "The rows in CI use 20 samples; these runs use $samples. The Status column says whether the run simulated the schematic or the extracted layout."
    for bench in ac replica_op; do
        log=$out/$bench.log
        status=0
        signoff sim signoff/lna.toml "$bench" --corner tt --samples "$samples" > "$log" 2>&1 || status=$?
        echo
        echo "## $bench"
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
        grep "^$bench tt" "$log"
        echo '```'
        echo
        cat "build/signoff/lna.sim.$bench/spec/table.md"
    done
} > "$record"
echo "wrote $record"
