#!/usr/bin/env bash
# The repository stands alone: what it takes from ../shared (make print-shared) is committed in
# spec/, and each copy must equal its source while ../shared is there (make shared-sync refreshes).
# Without ../shared the copies are what the build reads: each must exist and be non-empty.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# the copies (make print-shared: SOURCE:COPY pairs)
pairs=($(make -s print-shared))
# one check per copy, the damage, no script reading ../shared
plan $((${#pairs[@]} + 2))
# compare SHAREDDIR: one PASS/FAIL line per copy
compare() {
    local S=$1 p src dst
    for p in "${pairs[@]}"; do src=$S/${p%%:*} dst=${p##*:}
        if [ ! -s "$dst" ]; then echo "FAIL shared copy $dst missing or empty (make shared-sync)"
        elif [ ! -d "$S" ]; then echo "PASS shared copy $dst present ($S absent: the copy stands alone)"
        elif [ ! -f "$src" ]; then echo "FAIL shared copy $dst: its source $src is gone"
        elif cmp -s "$src" "$dst"; then echo "PASS shared copy $dst equals $src"
        else echo "FAIL shared copy $dst differs from $src (make shared-sync): $(diff "$src" "$dst" | grep -m1 '^[<>]')"; fi
    done
}
compare "${SHARED:-../shared}"
# damage: a ../shared whose brief has one more row than the copy must fail naming spec/brief.tsv
D=build/damage_shared; rm -rf $D; mkdir -p $D/spec $D/notes
cp spec/brief.tsv spec/signoff.tsv $D/spec/; cp spec/notes/*.md $D/notes/
printf 'figure\tnew.row_count\t= 0\tissue 99\ta row added to the brief\n' >> $D/spec/brief.tsv
out=$(compare $D)
if grep -q '^FAIL shared copy spec/brief.tsv differs' <<<"$out" && [ "$(grep -c '^FAIL' <<<"$out")" = 1 ]; then
    echo "PASS damage a brief row added in ../shared caught: $(grep -m1 '^FAIL' <<<"$out")"
else echo "FAIL damage a brief row added in ../shared NOT caught: $(tr '\n' ' ' <<<"$out")"; fi
# no build or test script reads ../shared itself (the papers in ../shared/refs are only cited)
hits=$(grep -rnI --exclude-dir=.git --exclude-dir=build --exclude-dir=docs --exclude-dir=spec --exclude=README.md --exclude=shared.sh \
       -e '\.\./shared' . | grep -v 'shared/refs/' | grep -v 'copy of \.\./shared' | grep -v '^./Makefile:[0-9]*:\(SHARED *?=\|#\)')
[ -z "$hits" ] && echo "PASS no script reads ../shared (the build uses the copies in spec/)" \
               || echo "FAIL a script reads ../shared directly: $(head -n1 <<<"$hits")"
closing
