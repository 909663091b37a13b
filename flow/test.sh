#!/usr/bin/env bash
# ==============================================================================
# test.sh    Unit tests, then sign-off of every configuration
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build

# unit tests
echo "== unit tests (pytest)"
python3 -m pytest -q tests

# sign-off
status=0
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    log="build/$(basename "$config" .toml).signoff.log"
    echo "== signoff run $config (every bench, corner and fault; about 32 minutes on 8 cores, as the datasheet's CI budget records)"
    signoff run "$config" | tee "$log" || status=$?
    last=$(tail -n 1 "$log")
    case "$last" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) echo "sign-off of $config ended: $last"; status=1 ;;
    esac
done

# open items
echo "== signoff/pending"
grep -v '^#' signoff/pending | sed '/^$/d'
exit $status
