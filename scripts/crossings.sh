#!/usr/bin/env bash
# ==============================================================================
# crossings.sh      Block benches at the range crossings
# ==============================================================================
set -u
cd "$(dirname "$0")/.."

out=build/crossings
mkdir -p "$out"
benches=${BENCHES:-"conveyor_rin rowmux reset replica_offset ota_gain dds stability"}
corners="ss_cold ff_lowv ss_rclow ff_rchigh"

# crossing corners on top of the slice's own
cat > "$out/crossings.toml" <<TOML
include = "signoff/safrix.toml"

[[corner]]
name    = "ff_lowv"
process = "ff"
vdd     = 1.62
temp    = 85
params  = { vddh = 2.97 }

[[corner]]
name    = "ss_rclow"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "low"
cap     = "low"
params  = { vddh = 2.97 }

[[corner]]
name    = "ff_rchigh"
process = "ff"
vdd     = 1.98
temp    = 85
res     = "high"
cap     = "high"
params  = { vddh = 3.63 }
TOML

# two runs at a time, one folder each
for bench in $benches; do
    for corner in $corners; do
        echo "$bench $corner"
    done
done | xargs -P 2 -n 2 sh -c \
    'signoff sim '"$out"'/crossings.toml "$0" --corner "$1" --out '"$out"'/"$0"_"$1" > '"$out"'/"$0"_"$1".log 2>&1; echo "$0 $1 exit $?"'

# one line a run: its figures, or its failure
results="$out/results.txt"
: > "$results"
status=0
for bench in $benches; do
    for corner in $corners; do
        log="$out/${bench}_${corner}.log"
        line=$(grep -E "^$bench $corner: " "$log" | head -n 1)
        if [ -z "$line" ]; then
            line="$bench $corner: no figures (see $log)"
            status=1
        fi
        echo "$line" >> "$results"
    done
done
cat "$results"
exit $status
