#!/usr/bin/env bash
# Dotaper test runner: rebuilds every cell view and check under make, then verifies
# that deliberately damaged copies are caught. Ends with "N passed, N failed".
set -u
cd "$(dirname "$0")/.."
# the kit, ORFS and the tools, checked before anything runs (flow/kitcheck.sh): its one line, exit 2
bash flow/kitcheck.sh || exit 2
mkdir -p build
J=${JOBS:-$(nproc)}
pass=0; fail=0
# every counted line also goes to build/results.txt (this run's verdicts: flow/figures.tcl and the
# unmet list, flow/unmet.tcl, read it); CI's time from here (a clean run: no build/cells yet)
: > build/results.txt; rm -rf build/figures   # figures: written again by this run (flow/figure.tcl)
t0=$(date +%s); [ -d build/cells ] && clean=0 || clean=1
ok()  { pass=$((pass+1)); echo "PASS $*"; echo "PASS $*" >> build/results.txt; }
bad() { fail=$((fail+1)); echo "FAIL $*"; echo "FAIL $*" >> build/results.txt; }
# count FILE: the PASS/FAIL lines of a file (flow/figures.tcl's log)
count() { while read -r line; do case "$line" in PASS*) ok "${line#PASS }";; FAIL*) bad "${line#FAIL }";; esac; done < "$1"; }
# every test script runs through tests/judge.sh (issue 38): run_script keeps its output and exit
# status in build/tlog, collect counts its verdicts and fails it, naming it, on a non-zero exit
# status, a verdict count other than the PLAN it states or an output without its closing line
source tests/judge.sh
TLOG=build/tlog; rm -rf $TLOG; mkdir -p $TLOG
collect() { while read -r line; do case "$line" in PASS*) ok "${line#PASS }";; FAIL*) bad "${line#FAIL }";; esac; done < <(judge_script "$1"); }

# every stamp is a goal, so that make names each one it could not remake (tests/stamps.sh)
stamps=$(make -s print-stamps)
# with the stamps, every goal of the test scripts below (make print-ci-goals): one make -j, so
# that the block, ORFS, the study, the proofs and the characterisation overlap. The scripts make
# their goals again (a no-op once built) and judge them from their own logs, as before.
make -k -j"$J" $stamps build/lib/dotaper_hv.lef $(make -s print-ci-goals) > build/make.log 2>&1
run_script tests/stamps.sh build/make.log $stamps; collect tests/stamps.sh
# never compare a stale file: a goal make could not remake fails here (same for later makes)
notremade() { grep -Fq "Target '$1' not remade because of errors." "$2"; }

# committed views equal the regenerated ones
if notremade build/lib/dotaper_hv.lef build/make.log; then bad "build/lib/dotaper_hv.lef not remade (see build/make.log)"
elif cmp -s lib/dotaper_hv.lef build/lib/dotaper_hv.lef; then ok "lib/dotaper_hv.lef equals regenerated"
else bad "lib/dotaper_hv.lef differs from build/lib/dotaper_hv.lef (run make lib-update if intended)"; fi

# chain picker: fits regenerate to the committed values, every case within its band
make -k -j"$J" build/picker/fit_typ.tcl build/picker/fit_slow.tcl build/picker/cin_typ.tcl build/picker/cin_slow.tcl > build/make.fit.log 2>&1; cat build/make.fit.log >> build/make.log
for k in typ slow; do
    if notremade build/picker/fit_$k.tcl build/make.fit.log; then bad "[feature picker.fit_from_extraction] build/picker/fit_$k.tcl not remade (see build/make.log)"
    elif cmp -s picker/fit_$k.tcl build/picker/fit_$k.tcl; then ok "[feature picker.fit_from_extraction] picker/fit_$k.tcl equals regenerated"
    else bad "[feature picker.fit_from_extraction] picker/fit_$k.tcl differs from build/picker/fit_$k.tcl (make picker-update if intended)"; fi
    if notremade build/picker/cin_$k.tcl build/make.fit.log; then bad "build/picker/cin_$k.tcl not remade (see build/make.log)"
    elif cmp -s picker/cin_$k.tcl build/picker/cin_$k.tcl; then ok "picker/cin_$k.tcl equals regenerated"
    else bad "picker/cin_$k.tcl differs from build/picker/cin_$k.tcl (make picker-update if intended)"; fi
done
vlogs=$(for c in tests/cases/picker/*; do for k in typ slow; do echo build/verify/$(basename $c)_$k.log; done; done)
make -k -j"$J" $vlogs > build/make.verify.log 2>&1; cat build/make.verify.log >> build/make.log
for c in tests/cases/picker/*; do for k in typ slow; do
    line=$(tail -n 1 "build/verify/$(basename $c)_$k.log" 2>/dev/null)
    notremade "build/verify/$(basename $c)_$k.log" build/make.verify.log && line="FAIL not remade, a prerequisite failed (see build/make.log)"
    case "$line" in PASS*) ok "picker verify: ${line#PASS }";; *) bad "picker verify $(basename $c) $k: ${line#FAIL }";; esac
done; done
run_script tests/picker_cli.sh; collect tests/picker_cli.sh

# supply-noise study: equal delay checked on the tables, planted wide stage must raise peak IDD
make -k -j"$J" build/study/table_typ.txt build/study/table_slow.txt > build/make.study.log 2>&1; cat build/make.study.log >> build/make.log
for k in typ slow; do
    if notremade build/study/table_$k.txt build/make.study.log; then r="FAIL study $k: table not remade, a prerequisite failed (see build/make.log)"
    elif [ -e build/study/table_$k.txt ]; then r=$(tclsh study/study.tcl eqcheck $k 2>&1 | tail -n 1)
    else r="FAIL study $k: table not built (see build/study/table_$k.txt.log, build/study/layouts.ok.log)"; fi
    case "$r" in PASS*) ok "[feature study.one_session_per_corner] ${r#PASS }";; *) bad "[feature study.one_session_per_corner] ${r#FAIL }";; esac
done
r=$(tclsh study/study.tcl plant 2>&1 | tail -n 1)
case "$r" in PASS*) ok "[fault study_planted_stage] ${r#PASS }";; *) bad "[fault study_planted_stage] ${r#FAIL }";; esac
r=$(tclsh study/study.tcl distinct 2>&1 | tail -n 1); case "$r" in PASS*) ok "${r#PASS }";; *) bad "${r#FAIL }";; esac
run_script tests/damage_study.sh; collect tests/damage_study.sh

# Liberty, Verilog, CDL, datasheets and their checks (tests/char.sh); the routed block (tests/block.sh)
# and the other report checks: independent of one another once built, so they run side by side
# (each into its own file under build/tlog), and their lines are counted in this fixed order
side=(tests/char.sh tests/block.sh tests/benchtable.sh tests/npn.sh tests/synth.sh tests/family.sh tests/indep.sh)
for t in "${side[@]}"; do run_script $t & done
wait
for t in "${side[@]}"; do collect $t; done

# damaged copies must be caught by the check meant for them; then the ORFS platform (cmp8 through
# synth..finish, platform check, DRC, LVS, equivalence; damaged platforms, tests/orfs.sh). Each
# script works in its own scratch folder on goals built above, so they run J at a time, each into
# its own file under build/tlog, longest first; their lines are counted in this fixed order.
tail=(tests/damage.sh tests/damage_logic.sh tests/damage_stamps.sh tests/damage_drcdeck.sh tests/damage_klvs.sh
      tests/damage_libcheck.sh tests/damage_picker.sh tests/codemap.sh tests/damage_dlyprog.sh tests/damage_thickox.sh
      tests/damage_via.sh tests/damage_leakdc.sh tests/damage_family.sh tests/levelshift.sh tests/damage_ls.sh
      tests/damage_vddl.sh tests/damage_checkpl.sh tests/damage_kitxor.sh tests/damage_seq.sh tests/orfs.sh tests/damage_misc.sh
      tests/damage_array.sh tests/unmet.sh tests/damage_gen.sh tests/damage_picker_case.sh tests/shared.sh tests/ci_env.sh tests/gates.sh tests/damage_kit.sh tests/damage_decap.sh tests/damage_pinswap.sh tests/reports.sh tests/template_doc.sh tests/damage_indep.sh tests/runner.sh tests/damage_vdelay.sh tests/lvs_cases.sh tests/indep_case.sh tests/damage_vcheck.sh tests/area.sh tests/short_inputs.sh)
# start order (measured longest first), then the rest in list order
first=(tests/orfs.sh tests/damage_seq.sh tests/damage_libcheck.sh tests/damage_kitxor.sh tests/damage.sh)
order=("${first[@]}"); for t in "${tail[@]}"; do [[ " ${first[*]} " == *" $t "* ]] || order+=("$t"); done
for t in "${order[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge "$J" ]; do wait -n; done
    run_script $t &
done
wait
for t in "${tail[@]}"; do collect $t; done
# every timing flow against the sign-off spec (issue 49): after the block and cmp8's STA (tests/orfs.sh)
run_script tests/signoff.sh; collect tests/signoff.sh

# the brief (spec/brief.tsv): the figures this run can measure (flow/figures.tcl, build/figures.log),
# CI's time (a figure only on 2 cores from a clean build/), then the list of rows not met
# (flow/unmet.tcl -> build/unmet.tsv): printed, not failing the run; make release refuses on it
tclsh flow/figures.tcl > build/figures.log 2>&1; frc=$?; count build/figures.log
[ $frc = 0 ] || grep -q '^FAIL' build/figures.log || bad "figures: flow/figures.tcl exit $frc without a FAIL line: $(tail -n 1 build/figures.log)"
wall=$(awk -v s=$(( $(date +%s) - t0 )) 'BEGIN {printf "%.1f", s/60}'); cores=$(nproc)
if [ "$cores" = 2 ] && [ $clean = 1 ]; then
    tclsh flow/figure.tcl ci.wall_2cores_min "$wall" "tests/run.sh from a clean build/, 2 cores (nproc), JOBS=$J" 2>&1 || bad "figure ci.wall_2cores_min not written"
    # (issue 40) over the limit fails the run (tests/judge.sh ci_wall_ok; boundary cases in tests/gates.sh)
    if ci_wall_ok "$wall"; then ok "ci wall time on 2 cores: $wall min, at most $CI_WALL_MAX"
    else bad "ci wall time on 2 cores: $wall min, over $CI_WALL_MAX (tests/run.sh from a clean build/)"; fi
else
    tclsh flow/figure.tcl -note ci.wall_2cores_min "$wall min on $cores cores$([ $clean = 1 ] || echo ", build/ not clean"), JOBS=$J: counts only on 2 cores from a clean build/" 2>&1 || bad "figure ci.wall_2cores_min: note not written"
fi
if tclsh flow/unmet.tcl > build/unmet.out 2>&1; then cat build/unmet.out
else bad "unmet list: flow/unmet.tcl failed: $(tail -n 1 build/unmet.out)"; fi
echo "$pass passed, $fail failed"
[ "$fail" = 0 ]
