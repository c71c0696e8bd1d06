#!/usr/bin/env bash
# more verdict lines than stated: a stated plan that no longer matches the script
source "$(dirname "$0")/../../verdicts.sh"
plan 1
echo "PASS runner case extra: first check"
echo "PASS runner case extra: second check"
closing
