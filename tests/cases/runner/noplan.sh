#!/usr/bin/env bash
# verdicts and closing line, but no plan
source "$(dirname "$0")/../../verdicts.sh"
echo "PASS runner case noplan: only check"
closing
