#!/usr/bin/env bash
# ------------------------------------------------------------------------
# run.sh   Measurement tests, then sign-off of each configuration
# ------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."

passed=0
failed=0

# Measurement tests
mkdir -p build
tclsh tests/measure_test.tcl | tee build/measure_test.log
summary=$(tail -n 1 build/measure_test.log)
if [[ $summary =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
    passed=$((passed + BASH_REMATCH[1]))
    failed=$((failed + BASH_REMATCH[2]))
else
    echo "measure_test.tcl ended without its summary line"
    failed=$((failed + 1))
fi

# Sign-off, every configuration but the locked limits
for config in signoff/*.toml; do
    case $config in *.limits.toml) continue ;; esac
    if signoff run "$config"; then
        passed=$((passed + 1))
    else
        echo "signoff run $config failed"
        failed=$((failed + 1))
    fi
done

echo
echo "Open items (signoff/pending):"
grep -vE '^\s*(#|$)' signoff/pending

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
