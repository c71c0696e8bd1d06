#!/usr/bin/env bash
# stops half-way with exit status 0: one verdict of three, no closing line
source "$(dirname "$0")/../../verdicts.sh"
plan 3
echo "PASS runner case halfway: first check"
exit 0
echo "PASS runner case halfway: second check"
echo "PASS runner case halfway: third check"
closing
