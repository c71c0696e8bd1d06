# Verdict protocol of the test scripts (issue 38), sourced by every script tests/run.sh runs.
# tests/run.sh (tests/judge.sh) counts a script's PASS/FAIL lines and fails the script, naming it,
# when it exits non-zero, when it prints another number of verdict lines than it states, or when
# its output does not end with its closing line.
#   plan N    prints "PLAN N": N more verdict lines follow. Stated before the checks it counts run;
#             a block whose count only a sub-program knows (the boundary cases of tests/gates.sh)
#             states it when the sub-program has reported it. The PLAN lines of a script add up.
#   closing   prints "END <script>": the last statement of the script, reached only when the
#             script ran to its end (never from a trap: a script that stops half-way has none)
plan()    { echo "PLAN $1"; }
closing() { echo "END $(basename "$0")"; }
