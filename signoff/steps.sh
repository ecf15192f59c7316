#!/usr/bin/env bash
# The sign-off run in the order of the abtgate specification, section 6, called by `make check`, which
# passes the steps of the top Makefile: STEP<n>_CELLS and STEP<n>_TESTS, ARRAYS_STEP, and PYTEST, B,
# PYTHON. Each step runs its test files in one pytest process with its own JUnit report
# ($B/reports/pytest-step<n>.xml), given the step's cells: CHECK_CELLS (the cells its checks judge),
# ABT_STEP (tests/conftest.py keeps the step's tests and deselects the others) and CHECK_ARRAYS (yes in
# step ARRAYS_STEP alone: the abutment arrays of all cells). A step with a miss ends the run there and the steps after it are
# named as not run. The list of unmet figures (section 10) and the closing count over the steps that
# ran (signoff/tally.py) are printed on every run. Exit status 0 only when every step passed and both
# were printed.
set -u
: "${B:?B not set}" "${PYTHON:?PYTHON not set}" "${PYTEST:?PYTEST not set}" "${ARRAYS_STEP:?ARRAYS_STEP not set}"
short() { local s="$*"; echo "${s//abtgate__/}"; }

TITLE1="the central cells ($(short $STEP1_CELLS)) and, for row cells, the routed block"
TITLE2="sequential cells with their Liberty arcs"
TITLE3="the other cells ($(short $STEP3_CELLS)) and the abutment arrays of all cells"
rc=0
reports=()

run_step() {   # run_step <n> <title> <cells> <test files>: one pytest process, its own report
    local n=$1 title=$2 cells=$3 tests=$4 s=0 arrays=no
    [ "$n" = "$ARRAYS_STEP" ] && arrays=yes
    echo "step $n, $title: $tests"
    echo "step $n: CHECK_CELLS=$(short $cells) CHECK_ARRAYS=$arrays"
    if [ -z "${tests// /}" ]; then   # pytest given no file would collect every test of the tree
        echo "step $n, $title: FAILED (no test file listed)"; rc=1; return
    fi
    if [ -z "${cells// /}" ]; then   # the checks would judge every cell
        echo "step $n, $title: FAILED (no cell listed)"; rc=1; return
    fi
    # shellcheck disable=SC2086  # PYTEST and the test list are word lists
    CHECK_CELLS="$cells" ABT_STEP=$n CHECK_ARRAYS=$arrays \
      $PYTEST --junitxml="$B/reports/pytest-step$n.xml" $tests || s=$?
    reports+=("$B/reports/pytest-step$n.xml")
    if [ $s != 0 ]; then echo "step $n, $title: FAILED (pytest exit status $s)"; rc=1; fi
}

run_step 1 "$TITLE1" "$STEP1_CELLS" "$STEP1_TESTS"
if [ $rc = 0 ]; then
    if [ -z "${STEP2_CELLS// /}" ]; then
        echo "step 2, $TITLE2: no members in this library (specification, section 6)"
    else
        echo "step 2, $TITLE2: $(short $STEP2_CELLS) listed, but no check of a sequential cell's arcs exists: FAILED"
        rc=1
        echo "not run: step 3, $TITLE3, because step 2 failed (specification, section 6: more cells after these pass)"
    fi
else
    echo "not run: step 2, $TITLE2, and step 3, $TITLE3, because step 1 failed" \
         "(specification, section 6: more cells after these pass)"
fi
if [ $rc = 0 ]; then
    run_step 3 "$TITLE3" "$STEP3_CELLS" "$STEP3_TESTS"
fi

"$PYTHON" signoff/unmet.py || rc=1
if [ ${#reports[@]} = 0 ]; then
    echo "tally: no step ran a test, nothing to count"; rc=1
else
    "$PYTHON" signoff/tally.py "${reports[@]}" "$B/reports/tally.txt" || rc=1
fi
exit $rc
