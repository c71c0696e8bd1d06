#!/usr/bin/env bash
# Damage tests of the programmable delay (issue 16), same PASS/FAIL format as
# tests/damage.sh: broken copies in build/damage_dlyprog (never the sources).
#  1. S0 and S1 pin labels swapped in the layout: the code map (ngspice on the extracted
#     copy vs the library Verilog) must fail naming the cell
#  2. S0 and S1 swapped in the Verilog model's conditions: the code map must fail
#  3. the inner node of the first delay stage cut: LVS must fail naming the cell
# Needs build/codemap/<cell>_typ.dat and build/lib/dotaper_hv.v (make codemap).
set -u
cd "$(dirname "$0")/.."
source tests/verdicts.sh
# one line per damage (1., 2., 3.): a damage whose prerequisites are not built or whose copy
# equals the original fails in that line
plan 3
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC="magic -dnull -noconsole -rcfile $RC"
D=build/damage_dlyprog; rm -rf $D; mkdir -p $D
source tests/damage_lib.sh   # expect_fail, cut_node
c=dotaper_dly_prog_hv
pre=""
make -s build/codemap/${c}_typ.dat build/lib/dotaper_hv.v build/cells/$c/cell.lef > $D/make.log 2>&1 \
    || pre="prerequisites not built (see $D/make.log)"

# 1. layout: S0/S1 labels exchanged (port numbers kept), cell name kept so that the
#    library Verilog applies; extracted and measured like the real cell
n=sswap_layout; mkdir -p $D/$n
what="S0/S1 swapped in the layout labels, code map typ ($c)"
sed -e 's/^\(rlabel metal[12] .* \)S0$/\1__TMP__/' -e 's/^\(rlabel metal[12] .* \)S1$/\1S0/' -e 's/__TMP__$/S1/' \
    cells/$c/$c.mag > $D/$n/$c.mag
if [ -n "$pre" ]; then echo "FAIL [fault dlyprog_select_swap] damage $what NOT run: $pre"
elif cmp -s <(grep rlabel cells/$c/$c.mag) <(grep rlabel $D/$n/$c.mag); then echo "FAIL [fault dlyprog_select_swap] damage $what NOT made: the S0/S1 label swap changed nothing"
else
    CELL=$c MAGDIR=$PWD/$D/$n OUTDIR=$D/$n $MAGIC flow/extract.tcl > $D/$n/ext.log 2>&1
    tclsh char/codemap.tcl measure $c typ $D/$n/${c}_pex.spice $D/$n > $D/$n/measure.log 2>&1
    expect_fail -t "fault dlyprog_select_swap" "$what" $c \
        tclsh char/codemap.tcl check $c typ $D/$n/${c}_typ.dat build/lib/dotaper_hv.v $D/$n/v
fi

# 2. Verilog: S0 and S1 exchanged in the conditions of the specify block
n=sswap_verilog; mkdir -p $D/$n
what="S0/S1 swapped in the Verilog model, code map typ ($c)"
if [ -n "$pre" ]; then echo "FAIL [fault dlyprog_select_swap] damage $what NOT run: $pre"
else
    sed -e '/^ *if (.*) (A /{s/S0/__T__/g;s/S1/S0/g;s/__T__/S1/g}' build/lib/dotaper_hv.v > $D/$n/dotaper_hv.v
    if cmp -s build/lib/dotaper_hv.v $D/$n/dotaper_hv.v; then echo "FAIL [fault dlyprog_select_swap] damage $what NOT made: the Verilog S0/S1 swap changed nothing"
    else expect_fail -t "fault dlyprog_select_swap" "$what" $c \
        tclsh char/codemap.tcl check $c typ build/codemap/${c}_typ.dat $D/$n/dotaper_hv.v $D/$n/v
    fi
fi

# 3. inner stage node cut: a 0.06 um slice out of the first stage's internal Metal1 bus
#    (the first OBS rectangle on the output track, from the first stage's drain to the
#    second inverter's gate pad)
n=${c}_cut
what="delay stage inner node cut, LVS ($n)"
if [ -n "$pre" ]; then echo "FAIL [fault dlyprog_inner_cut] damage $what NOT run: $pre"
else
    cut_node $c $n
    expect_fail -t "fault dlyprog_inner_cut" "$what" $n tclsh flow/lvs.tcl $n $D/$n/${n}_lvs.spice $D/$n/$n.cdl $D/$n/lvs.rpt
fi
closing
