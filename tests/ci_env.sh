#!/usr/bin/env bash
# .ci/run installs what it uses and passes with an empty HOME:
# 1. .ci/install.sh, on a PATH without bc and convert, names their packages (dry run; a machine
#    that lacks them gets them from apt), and names nothing on this machine, where all are present;
# 2. every tool of the flow starts and does real work with an empty HOME (as .ci/run runs make test).
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# install.sh without bc/convert and on this machine, .ci/run; 8 tools with an empty HOME (run below)
plan 11
T=build/ci_env; rm -rf $T; mkdir -p $T/bin $T/home
for d in /usr/local/bin /usr/bin /bin; do for f in $d/*; do
    b=$(basename "$f"); case $b in bc|convert) continue;; esac
    [ -e $T/bin/$b ] || ln -s "$f" $T/bin/$b
done; done
out=$(PATH=$PWD/$T/bin bash .ci/install.sh --dry-run 2>&1)
if [ "$out" = "would install: bc imagemagick" ]; then echo "PASS [feature ci.installs_everything] .ci/install.sh names bc and imagemagick when bc and convert are missing"
else echo "FAIL .ci/install.sh on a PATH without bc and convert: '$out' (expected: would install: bc imagemagick)"; fi
out=$(bash .ci/install.sh --dry-run 2>&1)
[ "$out" = "would install: nothing" ] && echo "PASS .ci/install.sh finds every package on this machine" \
                                        || echo "FAIL .ci/install.sh on this machine: '$out'"
grep -q '^HOME=\$(mktemp -d)' .ci/run && grep -q '^bash .ci/install.sh' .ci/run && grep -q '^make test' .ci/run \
    && echo "PASS .ci/run installs, empties HOME, then runs make test (the README's test command)" \
    || echo "FAIL .ci/run does not install, empty HOME and run make test"
# the tools with an empty HOME, each on a small real task
H=$PWD/$T/home
cell=dotaper_inv_hv_1
# run WHAT CMD...: CMD must exit 0 (and write the file $need, when set) with an empty HOME
need=""
run() { local what=$1; shift
    if ! out=$(env HOME=$H "$@" 2>&1); then echo "FAIL empty HOME: $what: $(tail -n1 <<<"$out")"
    elif [ -n "$need" ] && [ ! -s "$need" ]; then echo "FAIL empty HOME: $what: wrote no $need"
    else echo "PASS empty HOME: $what"; fi
    need=""; }
mkdir -p $T/ext
need=$T/ext/${cell}_lvs.spice
run "magic extracts $cell" env CELL=$cell MAGDIR=$PWD/cells/$cell OUTDIR=$T/ext \
    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc flow/extract.tcl
run "netgen LVS of $cell" tclsh flow/lvs.tcl $cell $T/ext/${cell}_lvs.spice cells/$cell/$cell.cdl $T/lvs.rpt
run "ngspice (truth table of $cell, typ)" tclsh flow/simcheck.tcl $cell $T/ext/${cell}_pex.spice cells/$cell/$cell.tt typ $T/sim
echo 'import pya; ly = pya.Layout(); ly.read("lib/dotaper_hv.lef"); assert ly.cells() > 0' > $T/readlef.py
run "klayout reads the LEF" klayout -zz -r $T/readlef.py
run "PYTHON_EXE imports klayout" $PYTHON_EXE -c 'import klayout.db'
run "openroad reads the LEF" openroad -no_init -no_splash -exit <(echo "read_lef $FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef; read_lef lib/dotaper_hv.lef")
run "yosys reads the Verilog" yosys -q -p "read_verilog -specify lib/dotaper_hv.v"
run "sta reads the typ Liberty" sta -no_init -no_splash -exit <(echo "read_liberty $(ls lib/dotaper_hv_typ_*.lib.gz)")
closing
