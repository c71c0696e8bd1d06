#!/usr/bin/env bash
# every verdict PASS, closing line printed, but the script exits 1
source "$(dirname "$0")/../../verdicts.sh"
plan 1
echo "PASS runner case nonzero: only check"
closing
exit 1
