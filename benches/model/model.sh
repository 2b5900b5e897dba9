#!/usr/bin/env bash
set -euo pipefail

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR; do
    [ -n "${!name:-}" ] || { echo "model: $name is not set" >&2; exit 1; }
done
for tool in ngspice iverilog vvp python3; do
    command -v "$tool" >/dev/null || { echo "model: $tool is not on PATH" >&2; exit 1; }
done
root=$PWD
run=$SIGNOFF_DIR

# ONE DECK
# The deck's own includes give way to the corner's header and the bench's cells; decks on the leaf
# schematics also get lna_joined. A run fails on a non-zero exit or on any error line in its log.
simulate() {
    local name=$1 deck=$2 joined=$3
    {
        head -n 1 "$deck"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        [ "$joined" = joined ] && echo ".include $root/benches/lna_joined.spice"
        tail -n +2 "$deck" | grep -v -i '^\.include'
    } > "$run/$name.sp"
    if ! (cd "$run" && ngspice -b "$name.sp" > "$name.log" 2>&1); then
        echo "model: ngspice failed on $name.sp; its log ends:" >&2
        tail -n 5 "$run/$name.log" >&2
        exit 1
    fi
    if grep -q -i -E '^\s*(error|fatal)' "$run/$name.log"; then
        echo "model: $name.sp reported an error:" >&2
        grep -i -E '^\s*(error|fatal)' "$run/$name.log" | head -n 5 >&2
        exit 1
    fi
}

# BLOCK RUNS
simulate blocks benches/model/blocks.sp joined
simulate enable benches/model/enable.sp joined
simulate band benches/model/band.sp joined
simulate twotone benches/model/twotone.sp joined
python3 benches/iip3.py "$run/twotone.txt" --tones 960e6 1040e6 --window 12.5e-9 > "$run/iip3.log"
simulate twotone_2g4 benches/model/twotone_2g4.sp joined
python3 benches/iip3.py "$run/twotone_2g4.txt" --tones 2320e6 2480e6 --window 12.5e-9 > "$run/iip3_2g4.log"
simulate noise benches/noise.sp extracted
simulate noise_2g4 benches/noise_2g4.sp extracted

# PARAMETERS
python3 benches/model/params.py "$run" --netlist "$SIGNOFF_NETLIST" --ac-deck benches/ac.sp \
    --ac-deck-2g4 benches/ac_2g4.sp > "$run/params.log"

# MODEL TONES
iverilog -g2012 -I "$run" -o "$run/tone.vvp" model/lna.sv benches/model/tone.sv > "$run/iverilog.log" 2>&1 || {
    echo "model: iverilog failed:" >&2
    cat "$run/iverilog.log" >&2
    exit 1
}
vvp -n "$run/tone.vvp" "+out=$run/tone.txt" "+out_2g4=$run/tone_2g4.txt" > "$run/vvp.log" 2>&1 || {
    echo "model: the model's tone run failed:" >&2
    tail -n 5 "$run/vvp.log" >&2
    exit 1
}

# TRANSISTORS
# One figure of an ac deck's log, which must be there exactly once
figure() {
    local log=$1 name=$2 value
    value=$(sed -n "s/^$name *= *//p" "$log")
    [ -n "$value" ] && [ "$(wc -l <<< "$value")" -eq 1 ] || { echo "model: $log holds no single $name" >&2; exit 1; }
    echo "$value"
}
simulate ac benches/ac.sp extracted
simulate ac_2g4 benches/ac_2g4.sp extracted
transistor_db=$(figure "$run/ac.log" gain_db)
transistor_s11=$(figure "$run/ac.log" s11_db)
transistor_2g4_db=$(figure "$run/ac_2g4.log" gain_db)
transistor_2g4_s11=$(figure "$run/ac_2g4.log" s11_db)
python3 benches/model/readout.py "$run/tone.txt" --reference "$transistor_db" > "$run/readout.log"
python3 benches/model/readout.py "$run/tone_2g4.txt" --frequency 2.4e9 --name gain_2g4 \
    --reference "$transistor_2g4_db" >> "$run/readout.log"

# FIGURES
cat "$run/params.log"
grep -E '^(solved_gain(_2g4)?_db|phase(_2g4)?_deg|rp(_2g4)?_ohm|s11(_2g4)?_db) = ' "$run/vvp.log"
echo "transistor_gain_db = $transistor_db"
echo "transistor_s11_db = $transistor_s11"
echo "transistor_gain_2g4_db = $transistor_2g4_db"
echo "transistor_s11_2g4_db = $transistor_2g4_s11"
cat "$run/readout.log"
