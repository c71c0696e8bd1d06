#!/usr/bin/env bash
# CI's proof that the characterisation bench reproduces the cache (issue 40): the bench re-run at
# typ for CELL must give the data of char/cache/typ.dat.gz (or $DOTAPER_CHAR_CACHE) byte for byte.
#   bash char/repro.sh CELL OUTDIR    one line "PASS|FAIL repro CELL: ...", exit 1 on FAIL
set -u
cell=${1:?usage: char/repro.sh CELL OUTDIR} out=${2:?usage: char/repro.sh CELL OUTDIR}
mkdir -p "$out"
if ! tclsh char/cache.tcl get typ "$cell" "$out/cached.dat" > /dev/null 2>&1; then
    echo "FAIL repro $cell: not in the typ cache under the key of its current netlist and bench (make char char-update)"; exit 1
fi
if ! tclsh char/bench.tcl "$cell" typ "$out" > "$out/bench.log" 2>&1; then
    echo "FAIL repro $cell: the typ bench failed: $(tail -n 1 "$out/bench.log")"; exit 1
fi
if cmp -s "$out/cached.dat" "$out/$cell.dat"; then echo "PASS repro $cell: the typ bench reproduces the cached data byte for byte"
else echo "FAIL repro $cell: the typ bench gives other data than the cache: $(cmp "$out/cached.dat" "$out/$cell.dat" 2>&1 | head -n 1)"; exit 1; fi
