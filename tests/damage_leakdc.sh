#!/usr/bin/env bash
# Damage test for the leakage DC convergence check of char/bench.tcl: with the absolute
# current tolerance put back to 1e-16 A, ngspice's gmin and source stepping fail on
# dotaper_nand3_hv_1 at the slow corner (and used to report nA flowing into VDD, a
# negative leakage); bench::leak must refuse that run and name the cell.
# One "PASS ..."/"FAIL ..." line, like tests/damage.sh. Needs the cell's pex.spice.
set -u
cd "$(dirname "$0")/.."
D=build/check_leakdc; rm -rf $D; mkdir -p $D
c=dotaper_nand3_hv_1
make -k build/cells/$c/pex.spice > $D/make.log 2>&1 || { echo "FAIL damage leakdc: make: $(tail -n1 $D/make.log)"; exit 0; }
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
