#!/usr/bin/env bash
# make release: packs lib/ and docs/ into build/release/dotaper-<git describe>.tar.gz, but only
# when the unmet list of the last test run (build/unmet.tsv, written by flow/unmet.tcl at the end
# of tests/run.sh) holds no row and that run counted no FAIL line (build/results.txt).
# Without an unmet list every row of the brief counts as unmet. Refusal: exit 1, one line per row.
# Overrides (tests/unmet.sh): UNMET, RESULTS, BRIEF, RELEASE_DIR.
set -u
cd "$(dirname "$0")/.."
unmet=${UNMET:-build/unmet.tsv}
results=${RESULTS:-build/results.txt}
brief=${BRIEF:-spec/brief.tsv}
out=${RELEASE_DIR:-build/release}
if [ ! -f "$unmet" ]; then
    if [ ! -r "$brief" ]; then echo "release: refused: no $unmet and no $brief (run make shared-sync, then make test)" >&2; exit 1; fi
    n=$(grep -v '^#' "$brief" | grep -c .)
    echo "release: refused: no $unmet (run make test): all $n rows of $brief count as unmet:" >&2
    grep -v '^#' "$brief" | awk -F'\t' 'NF {print "  " $1 " " $2 " | " $3 " | not evaluated | " $4}' >&2
    exit 1
fi
n=$(grep -c . "$unmet")
if [ "$n" -gt 0 ]; then
    echo "release: refused: $n rows not met ($unmet, from the last make test):" >&2
    awk -F'\t' 'NF {print "  " $1 " " $2 " | " $3 " | " $4 " | " $5}' "$unmet" >&2
    exit 1
fi
if [ ! -f "$results" ]; then echo "release: refused: no $results of the run that wrote $unmet" >&2; exit 1; fi
if [ "$results" -nt "$unmet" ]; then echo "release: refused: $results is newer than $unmet (a run did not finish: run make test)" >&2; exit 1; fi
f=$(grep -c '^FAIL' "$results")
if [ "$f" -gt 0 ]; then
    echo "release: refused: the last run counted $f FAIL lines ($results):" >&2
    grep '^FAIL' "$results" | sed 's/^/  /' >&2
    exit 1
fi
v=$(git describe --tags --always --dirty 2>/dev/null) || { echo "release: refused: git describe failed" >&2; exit 1; }
mkdir -p "$out"
tar czf "$out/dotaper-$v.tar.gz" --transform "s,^,dotaper-$v/," lib docs || { echo "release: tar failed" >&2; exit 1; }
echo "release: $out/dotaper-$v.tar.gz"
