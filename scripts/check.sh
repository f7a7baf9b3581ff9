#!/usr/bin/env bash
# ==============================================================================
# check.sh      Unit tests, then the whole sign-off run
# ==============================================================================
set -u

mkdir -p build
passed=0
failed=0

# unit tests of the measurement scripts
python3 -m pytest -q tests | tee build/unit.log
unit_status=${PIPESTATUS[0]}
unit_passed=$(grep -Eo '[0-9]+ passed' build/unit.log | tail -n 1 | grep -Eo '[0-9]+' || echo 0)
unit_failed=$(grep -Eo '[0-9]+ failed' build/unit.log | tail -n 1 | grep -Eo '[0-9]+' || echo 0)
passed=$((passed + unit_passed))
failed=$((failed + unit_failed))
if [ "$unit_status" -ne 0 ] && [ "$unit_failed" -eq 0 ]; then
    echo "unit tests did not run cleanly (status $unit_status)"
    failed=$((failed + 1))
fi

# sign-off, whole, on every configuration in signoff/
configs=()
for config in signoff/*.toml; do
    case "$config" in
        *.limits.toml) ;;
        *) configs+=("$config") ;;
    esac
done
if [ ${#configs[@]} -eq 0 ]; then
    echo "no sign-off configuration in signoff/"
    failed=$((failed + 1))
fi
for config in "${configs[@]}"; do
    name=$(basename "$config" .toml)
    signoff run "$config" | tee "build/signoff_$name.log"
    signoff_status=${PIPESTATUS[0]}
    verdict=$(tail -n 1 "build/signoff_$name.log")
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) verdict_ok=1 ;;
        *) verdict_ok=0 ;;
    esac
    if [ "$signoff_status" -eq 0 ] && [ "$verdict_ok" -eq 1 ]; then
        passed=$((passed + 1))
    else
        echo "sign-off of $config failed: $verdict"
        failed=$((failed + 1))
    fi
done

# open items
echo "== signoff/pending"
cat signoff/pending

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
