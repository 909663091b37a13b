#!/usr/bin/env bash
# ==============================================================================
# test.sh    Unit tests, then sign-off of every configuration
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

# unit tests
python3 -m pytest -q tests

# sign-off
status=0
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    signoff run "$config" | tee "build/$(basename "$config" .toml).signoff.log" || status=$?
    last=$(tail -n 1 "build/$(basename "$config" .toml).signoff.log")
    case "$last" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) echo "sign-off of $config ended: $last"; status=1 ;;
    esac
done

# open items
echo "== signoff/pending"
grep -v '^#' signoff/pending | sed '/^$/d'
exit $status
