#!/usr/bin/env bash
exit 3
# (a script that dies on an error before its first verdict: everything below never runs)
source "$(dirname "$0")/../../verdicts.sh"
plan 2
echo "PASS runner case exit3: first check"
echo "PASS runner case exit3: second check"
closing
