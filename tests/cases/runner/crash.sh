#!/usr/bin/env bash
# a sub-command crashes half-way; the script goes on (no set -e) but the checks fed by the crashed
# command print nothing: fewer verdict lines than planned, closing line and exit 0 present
source "$(dirname "$0")/../../verdicts.sh"
plan 3
echo "PASS runner case crash: first check"
while read -r v; do echo "PASS runner case crash: $v"; done < <(bash -c 'kill -SEGV $$')
closing
