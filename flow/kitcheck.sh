#!/usr/bin/env bash
# The kit, ORFS and the tools the project reads, checked once before anything is built
# (Makefile, ./dotaper verify, tests/run.sh). Silent and exit 0 when all are there; otherwise
# ONE line on stderr naming the first thing missing (and how many more), exit 2.
#   bash flow/kitcheck.sh          check
#   bash flow/kitcheck.sh --list   print every file and tool it checks
# Every kit file below is one the flow opens by name (grep the tree for PDK_ROOT, FLOW_HOME,
# PYTHON_EXE): keep this list in step when a script starts reading another one.
KIT=ihp-sg13g2
# under $PDK_ROOT
KITFILES=(
    $KIT/libs.tech/magic/ihp-sg13g2.magicrc          # Makefile MAGIC, picker/verify.tcl
    $KIT/libs.tech/magic/ihp-sg13g2.tech             # loaded by the magicrc
    $KIT/libs.tech/magic/ihp-sg13g2.tcl              # sourced by the magicrc
    $KIT/libs.tech/ngspice/.spiceinit                # flow/spice.tcl, bicmos/npn.tcl
    $KIT/libs.tech/ngspice/models/cornerMOShv.lib    # flow/spice.tcl header
    $KIT/libs.tech/ngspice/models/cornerHBT.lib      # bicmos
    $KIT/libs.tech/ngspice/models/cornerDIO.lib      # bicmos, char
    $KIT/libs.tech/ngspice/models/sg13g2_hbt_mod.lib # bicmos/circuit.tcl
    $KIT/libs.tech/ngspice/osdi/psp103.osdi          # loaded by .spiceinit
    $KIT/libs.tech/netgen/ihp-sg13g2_setup.tcl       # flow/lvs.tcl, flow/block/lvs.tcl
    $KIT/libs.tech/klayout/tech/drc/run_drc.py       # flow/drc.py, flow/drcbatch.py
    $KIT/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc  # NW.c1/d1/e1 (flow/drc.py)
    $KIT/libs.tech/klayout/tech/lvs/run_lvs.py       # flow/klvs.py
    $KIT/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib  # char/benchtable.mk, datasheets
    $KIT/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds  # flow/kitxor.py
    $KIT/libs.ref/sg13g2_io/gds/sg13g2_io.gds        # flow/kitxor.py
)
# under $FLOW_HOME (OpenROAD-flow-scripts)
PLAT=platforms/$KIT
FLOWFILES=(
    Makefile                                         # flow/orfs/orfs.mk, gcd.mk
    $PLAT/sg13g2.lyp                                 # cell pictures
    $PLAT/sg13g2.lyt $PLAT/sg13g2.map $PLAT/setRC.tcl $PLAT/rcx_patterns.rules  # ORFS platform copy
    $PLAT/lef/sg13g2_tech.lef                        # block, char/lefsrc.tcl, ORFS
    $PLAT/IHP_rcx_patterns.rules                     # OpenRCX (flow/block/sta.tcl)
    $PLAT/lib/sg13g2_stdcell_typ_1p20V_25C.lib $PLAT/lib/sg13g2_stdcell_slow_1p08V_125C.lib  # gcd.mk
    designs/src/gcd/gcd.v designs/$KIT/gcd/config.mk # synth.mk, gcd.mk
)
TOOLS=(magic netgen klayout ngspice tclsh openroad yosys sta iverilog vvp bc convert gzip sha256sum /usr/bin/time)

if [ "${1:-}" = --list ]; then
    for f in "${KITFILES[@]}"; do echo "PDK_ROOT/$f"; done
    for f in "${FLOWFILES[@]}"; do echo "FLOW_HOME/$f"; done
    echo "PYTHON_EXE (executable)"
    for t in "${TOOLS[@]}"; do echo "tool $t"; done
    exit 0
elif [ $# -gt 0 ]; then
    echo "dotaper: kitcheck.sh takes no argument but --list (got '$1')" >&2; exit 2
fi
die() { echo "dotaper: $*" >&2; exit 2; }
# first missing of a list of paths under a root: "NAME (and N more ...)"
firstmissing() {   # root noun paths...
    local root=$1 noun=$2 first="" n=0; shift 2
    for f in "$@"; do [ -e "$root/$f" ] || { [ -z "$first" ] && first=$f; n=$((n+1)); }; done
    [ -z "$first" ] && return 1
    [ $n -gt 1 ] && first="$first (and $((n-1)) more $noun missing)"
    echo "$first"
}

[ -n "${PDK_ROOT:-}" ] || die "kit not found: PDK_ROOT is not set (it must name the folder that holds the $KIT kit, $KIT/libs.tech/...)"
[ -d "$PDK_ROOT" ] || die "kit not found: PDK_ROOT=$PDK_ROOT is not a folder (it must hold the $KIT kit)"
m=$(firstmissing "$PDK_ROOT" "kit files" "${KITFILES[@]}") && die "kit not found: PDK_ROOT=$PDK_ROOT has no $m"
[ -n "${FLOW_HOME:-}" ] || die "ORFS not found: FLOW_HOME is not set (it must name OpenROAD-flow-scripts' flow folder, with $PLAT)"
[ -d "$FLOW_HOME" ] || die "ORFS not found: FLOW_HOME=$FLOW_HOME is not a folder"
m=$(firstmissing "$FLOW_HOME" "ORFS files" "${FLOWFILES[@]}") && die "ORFS not found: FLOW_HOME=$FLOW_HOME has no $m"
[ -n "${PYTHON_EXE:-}" ] || die "PYTHON_EXE is not set (it must name a Python with the klayout module)"
command -v "$PYTHON_EXE" > /dev/null 2>&1 || die "PYTHON_EXE=$PYTHON_EXE is not an executable"
miss=(); for t in "${TOOLS[@]}"; do command -v "$t" > /dev/null 2>&1 || miss+=("$t"); done
[ ${#miss[@]} = 0 ] || die "tool not found on PATH: ${miss[*]}"
exit 0
