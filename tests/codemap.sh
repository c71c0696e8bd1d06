#!/usr/bin/env bash
# Code map and glitch checks of the programmable delay cells (char/codemap.mk):
# one PASS/FAIL line per check (the stamps' logs), like tests/char.sh. The checks of each stamp
# of `make codemap`: build/codemap/<cell>_<corner>.ok "codemap" and "codestep" (char/codemap.tcl
# check), build/codemap/glitch_<cell>_<corner>.ok "glitch"; each prints its line of the stamp's
# log, or one FAIL line when the log has none. A PASS line counts when the stamp is there or the
# log was written by this run (the stamp's other check failed); a stale log's PASS does not.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
J=${JOBS:-$(nproc)}
mkdir -p build/codemap
stamps=($(make -s -p -n codemap 2>/dev/null | sed -n 's/^codemap: //p' | head -n1))
checks=()
for s in "${stamps[@]}"; do
    case $(basename "$s") in glitch_*) checks+=("$s glitch");; *) checks+=("$s codemap" "$s codestep");; esac
done
if [ ${#checks[@]} = 0 ]; then
    plan 1
    echo "FAIL codemap: make lists no stamp of the goal codemap (make -p -n codemap)"
else
    plan ${#checks[@]}
    t0=build/codemap/.codemap_sh.start; touch $t0
    make -k -j"$J" codemap > build/codemap/make.log 2>&1
    for x in "${checks[@]}"; do
        read -r s kind <<<"$x"
        b=$(basename "$s" .ok); b=${b#glitch_}; cell=${b%_*}; k=${b##*_}
        l=$(grep -h -m1 "^\(PASS\|FAIL\) $kind $cell $k:" "$s.log" 2>/dev/null)
        if [[ $l == PASS* ]] && { [ -e "$s" ] || [ "$s.log" -nt $t0 ]; }; then echo "$l"
        elif [[ $l == FAIL* ]]; then echo "$l"
        else echo "FAIL $kind $cell $k: $s not made (see $s.log, build/codemap/make.log)"; fi
    done
fi
closing
