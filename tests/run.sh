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
# The drawn cells' configurations run beside the receiver's, because the
# mixer's has only four long runs and would leave half the cores idle on
# its own. The receiver's output is shown as it runs, the others' once
# they have ended.
mkdir -p build/tests
background=()
pids=()
for config in signoff/*.toml; do
    case $config in *.limits.toml|signoff/fatrix.toml) continue ;; esac
    signoff run "$config" > "build/tests/$(basename "$config" .toml).log" 2>&1 &
    background+=("$config")
    pids+=($!)
done

count() {
    if [ "$2" -eq 0 ]; then
        passed=$((passed + 1))
    else
        echo "signoff run $1 failed"
        failed=$((failed + 1))
    fi
}

signoff run signoff/fatrix.toml
count signoff/fatrix.toml $?
for index in "${!background[@]}"; do
    config=${background[$index]}
    wait "${pids[$index]}"
    status=$?
    cat "build/tests/$(basename "$config" .toml).log"
    count "$config" "$status"
done

echo
echo "Open items (signoff/pending):"
grep -vE '^\s*(#|$)' signoff/pending

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
