#!/usr/bin/env bash
# a complete script: two planned verdicts (one of them a sub-program's, planned when reported), closing line, exit 0
source "$(dirname "$0")/../../verdicts.sh"
plan 1
echo "PASS runner case good: first check"
plan 1
echo "PASS runner case good: second check"
closing
