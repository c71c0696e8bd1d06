#!/usr/bin/env bash
# Damage test for the leakage DC convergence check of char/bench.tcl: with the absolute
# current tolerance put back to 1e-16 A, ngspice's gmin and source stepping fail on
# dotaper_nand3_hv_1 at the slow corner (and used to report nA flowing into VDD, a
# negative leakage); bench::leak must refuse that run and name the cell.
# Two "PASS ..."/"FAIL ..." lines (the damage, the undamaged run), like tests/damage.sh. Needs the cell's pex.spice.
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# two lines: the damaged run refused, the undamaged run converging (both FAIL when the
# cell's pex.spice could not be made)
plan 2
D=build/check_leakdc; rm -rf $D; mkdir -p $D
c=dotaper_nand3_hv_1
if ! make -k build/cells/$c/pex.spice > $D/make.log 2>&1; then
    for w in "damage leakage DC at abstol 1e-16" "leakage DC of $c slow at abstol 1e-15"; do echo "FAIL $w NOT run: make: $(tail -n1 $D/make.log)"; done
else
out=$(tclsh <<TCL 2>&1
source char/bench.tcl
set bench::leakabstol 1e-16
if {[catch {bench::leak $c slow [char::pex $c] $D} e]} { puts "ERR \$e" } else { puts "OK \$e" }
TCL
)
if grep -q "^ERR $c slow: leakage DC did not converge" <<<"$out"; then echo "PASS damage leakage DC at abstol 1e-16 caught: ${out#ERR }"
else echo "FAIL damage leakage DC at abstol 1e-16 NOT caught: $(tail -n1 <<<"$out")"; fi
# the undamaged run converges
out=$(tclsh <<TCL 2>&1
source char/bench.tcl
if {[catch {bench::leak $c slow [char::pex $c] $D} e]} { puts "ERR \$e" } else { puts "OK \$e" }
TCL
)
if grep -q "^OK" <<<"$out"; then echo "PASS leakage DC of $c slow converges at abstol 1e-15"
else echo "FAIL leakage DC of $c slow: $(tail -n1 <<<"$out")"; fi
fi
closing
