#!/usr/bin/env bash
# ============================================================================
# run.sh  unit tests, own checks and sign-off of the tia
# ============================================================================
set -u
cd "$(dirname "$0")/.."
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} OMP_NUM_THREADS=1
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
mkdir -p build/test

passed=0
failed=0
missed=0

# ----------------------------------------------------------------------------
# CPU time and ngspice runs of each step
# ----------------------------------------------------------------------------
source tests/usage.sh
count_ngspice build/test || exit 1
start_usage build/test

# A failing case named as tests:NAME in the pending list is a listed miss.
listed() {
    grep -qE "^tests:$1([[:space:]]|$)" signoff/pending
}

record() {
    local name=$1 status=$2 spent=${3:-}
    if [ "$status" -eq 0 ]; then
        passed=$((passed + 1))
        echo "PASS  $name${spent:+  $spent}"
    elif listed "$name"; then
        missed=$((missed + 1))
        echo "MISS  $name (listed in signoff/pending)${spent:+  $spent}"
    else
        failed=$((failed + 1))
        echo "FAIL  $name${spent:+  $spent}"
    fi
}

step() {
    local name=$1
    shift
    "$@" > "build/test/$name.out" 2>&1
    local status=$?
    [ "$status" -eq 0 ] || tail -n 20 "build/test/$name.out"
    usage
    record "$name" "$status" "$spent"
}

# ----------------------------------------------------------------------------
# Device tables, predictions, netlist and layout
# ----------------------------------------------------------------------------
step tables make tables
grep "^sweep:" build/test/tables.out
step size make size
grep "^size:" build/test/size.out
step evaluate make evaluate
sed -n '/^rows$/,$p' build/test/evaluate.out
step build make netlist layout
step check-prediction make check-prediction
grep -vE "^(tclsh|make)" build/test/check-prediction.out

# ----------------------------------------------------------------------------
# Tcl suites
# ----------------------------------------------------------------------------
for suite in tests/*.test; do
    output=$(tclsh "$suite" 2>&1)
    usage
    summary=$(printf '%s\n' "$output" | grep -E "Total[[:space:]]+[0-9]+" | tail -n 1)
    if [ -z "$summary" ]; then
        printf '%s\n' "$output" | tail -n 20
        record "$(basename "$suite")" 1 "$spent"
        continue
    fi
    total=$(echo "$summary" | awk '{for (i = 1; i < NF; i++) if ($i == "Total") print $(i + 1)}')
    fails=$(printf '%s\n' "$output" | sed -n 's/^==== \([^ ]*\) FAILED$/\1/p' | sort -u)
    count=$(printf '%s\n' "$fails" | grep -c . || true)
    for name in $fails; do
        printf '%s\n' "$output" | sed -n "/^==== $name /,/^==== $name FAILED/p"
        record "$name" 1
    done
    skipped=$(echo "$summary" | awk '{for (i = 1; i < NF; i++) if ($i == "Skipped") print $(i + 1)}')
    for ((i = 0; i < skipped; i++)); do record "$(basename "$suite"):skipped" 1; done
    for ((i = 0; i < total - count - skipped; i++)); do record "$(basename "$suite")" 0 > /dev/null; done
    echo "      $(basename "$suite"): $((total - count - skipped)) of $total passed  $spent"
done

# ----------------------------------------------------------------------------
# Guard-ring suite and check
# ----------------------------------------------------------------------------
# Counts come from unittest's closing lines, names of misses from its
# FAIL and ERROR headers; a skipped case counts as failed.
output=$("$PYTHON_EXE" -m unittest tests/test_guard_ring.py 2>&1)
usage
ran=$(printf '%s\n' "$output" | sed -n 's/^Ran \([0-9][0-9]*\) tests\{0,1\} in .*/\1/p' | tail -n 1)
if [ -z "$ran" ] || [ "$ran" -eq 0 ]; then
    printf '%s\n' "$output" | tail -n 20
    record test_guard_ring.py 1 "$spent"
else
    misses=$(printf '%s\n' "$output" | sed -n 's/^\(FAIL\|ERROR\): \([A-Za-z_0-9]*\) .*/\2/p')
    skipped=$(printf '%s\n' "$output" | sed -n 's/.*skipped=\([0-9][0-9]*\).*/\1/p' | tail -n 1)
    skipped=${skipped:-0}
    count=$(printf '%s\n' "$misses" | grep -c . || true)
    for name in $misses; do record "$name" 1; done
    for ((i = 0; i < skipped; i++)); do record "test_guard_ring.py:skipped" 1; done
    for ((i = 0; i < ran - count - skipped; i++)); do record test_guard_ring.py 0 > /dev/null; done
    echo "      test_guard_ring.py: $((ran - count - skipped)) of $ran passed  $spent"
fi

step check-guard make check-guard

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
make signoff 2>&1 | tee build/test/signoff.out
status=${PIPESTATUS[0]}
usage
record signoff "$status" "$spent"

make signoff-comparator 2>&1 | tee build/test/signoff-comparator.out
status=${PIPESTATUS[0]}
usage
record signoff-comparator "$status" "$spent"

# ----------------------------------------------------------------------------
# Loop margins of the extracted cell of this sign-off
# ----------------------------------------------------------------------------
step stability make check-stability
grep -E "^(\||loop broken|stability:)" build/test/stability.out

# ----------------------------------------------------------------------------
# Calibration of the sizer's margins from this sign-off
# ----------------------------------------------------------------------------
# The committed file must agree with the one that this run writes; after a
# change of the cell, make calibrate renews it.
rm -f build/check/calibration.csv
step calibration tclsh sizer/calibrate.tcl --out build/check/calibration.csv
step calibration-current tclsh sizer/calibrate.tcl --out build/check/calibration.csv --compare sizer/calibration.csv

# ----------------------------------------------------------------------------
# Pending list and count
# ----------------------------------------------------------------------------
echo
echo "signoff/pending:"
cat signoff/pending
echo
[ "$missed" -eq 0 ] || echo "$missed listed misses"
if [ "$cpu_total" = garbled ]; then
    echo "total CPU time unreadable, $runs_total ngspice runs"
    failed=$((failed + 1))
else
    echo "total $(minutes "$cpu_total") CPU-minutes, $runs_total ngspice runs"
fi
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
