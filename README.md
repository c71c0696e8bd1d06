# Dotaper

A 3.3 V thick-oxide (sg13_hv_nmos / sg13_hv_pmos) standard-cell row library and
buffer-chain study for IHP SG13G2. Every cell is a Magic layout drawn on one row
template (`tech/template.tcl`, explained in `docs/template.md`: 0.48 um site,
11 tracks = 4.62 um, Metal1 rails, DigiBnd; gate length 0.45 um for sg13_hv_nmos and 0.40 um for
sg13_hv_pmos, Gat.a3/Gat.a4), with a hand-written schematic, and is
signed off with the kit's own decks.

## Two commands

    make          # main job: build every cell and its views (GDS, LEF, netlists, reports)
    make test     # run every check; ends with "N passed, N failed"

Generated reports (docs/cells.md, docs/picker.md, docs/study.md, docs/block.md, and the others named
below) are written under build/ (build/docs/<name>.md for these four) and never straight into docs/:
`make test` compares each committed report with its regeneration and fails naming the file and its first
differing line (tests/reports.sh, flow/mdcmp.tcl; docs/gcd.md is compared by `make gcd`, not in CI).
`make docs-update` copies the four regenerated reports into docs/ (`make docs/<name>.md` one of them).
Run times are kept out of compared reports (build/block/times.md, build/orfs/gcd_times.md).

Both need only the EDA tools of the machine (magic, netgen, klayout via
`$PYTHON_EXE`, ngspice, tclsh) and `PDK_ROOT` pointing at the kit; `make` installs nothing (CI first installs missing Debian packages, below).

The kit is checked up front (`flow/kitcheck.sh`, `--list` prints what it needs): `PDK_ROOT` holding
ihp-sg13g2 (magicrc and tech, ngspice models and .spiceinit, netgen setup, the KLayout DRC and LVS
decks, the kit's stdcell and io GDS), `FLOW_HOME` with ORFS's ihp-sg13g2 platform (LEF, layer map, RCX
rules), `PYTHON_EXE`, and the tools on PATH (also openroad, yosys, sta, iverilog, bc, convert).
`make` (every goal but clean and print-*), `make test`, tests/run.sh and `./dotaper verify` stop before
anything runs, with one line naming what is missing, exit 2; `./dotaper pick` needs none of it.
Magic exits 0 whatever its script does: the GDS, LEF and extraction steps are kept only if the script
printed its last line and the output is complete (GDS ENDLIB, LEF END LIBRARY, netlist .ends), else
they fail naming the cell and leave no output (tests/damage_kit.sh).

What the project takes from ../shared is committed in `spec/`: the brief (`spec/brief.tsv`), the
sign-off spec (`spec/signoff.tsv`) and the kit and competitor notes (`spec/notes/`), refreshed by
`make shared-sync`; the build reads only these copies, so a clone without ../shared builds.
`tests/shared.sh` fails while a copy differs from ../shared (when ../shared is there; a damaged
copy of ../shared with one more brief row must fail) and when a script reads ../shared itself
(the papers in ../shared/refs are only cited, by file and equation).

CI (`.ci/run`) installs what a fresh machine may lack (`.ci/install.sh`: bc, ImageMagick, time,
tcllib, ...; `apt-get update` once, then `apt-get install -y`, nothing when all are present), then
runs `make test` with an empty HOME. `tests/ci_env.sh` checks that the installer names the packages
of missing commands (on a PATH without bc and convert) and that every tool of the flow does real
work with an empty HOME.

## What is not met

`spec/brief.tsv` (a copy of ../shared/spec/brief.tsv) holds one row for every cell, figure, fault and
feature the project owes. At the end of `make test`, just before the closing `N passed, N failed`,
the runner prints `unmet: K of N rows (build/unmet.tsv)` and one line per row that is not met:
kind and id, target, what was measured (or "not built", or what is missing), and who asked.
An unmet row does not fail the run; it says what is still owed.

- Every PASS/FAIL line the runner counts also goes to `build/results.txt` (rewritten each run).
  A line that proves a brief row carries its tag right after PASS/FAIL: `[fault <id>]` (the damage
  was caught), `[limit <id>]` (the case just past that check's limit), `[feature <id>]`.
- Figures: `flow/figures.tcl` measures at the end of the run, from what the run built (Liberty via
  OpenSTA and `flow/libread.tcl`, the picker proofs, the study tables, the kit-copy log, the resim
  and family lines, Verilog tool warnings); other steps write theirs with
  `tclsh flow/figure.tcl <id> <value> <where>` (one file per figure under build/figures/, emptied
  at the start of a run, all collected into build/figures.tsv); a figure missing is "not built".
  CI's own time counts for `ci.wall_2cores_min` only when the run had 2 cores
  (`taskset -c 0,1 bash .ci/run`) and started from a clean build/; otherwise it is shown beside
  "not built".
- `flow/unmet.tcl` evaluates each row: a cell must be in lib/dotaper_hv.lef and in every Liberty
  corner (a level shifter in lib/dotaper_ls_hv_*), every stamp of the cell PASS in this run (and its
  kind's checks present: DRC, both LVS, thick oxide, LEF, simulation or DC at typ and slow), in the
  abutment array, and in a routed block whose sign-off lines all PASS (build/block, ORFS cmp8; gcd
  only when a run judged it); a figure is compared with its target; a fault needs a PASS `[fault]`
  line and a PASS `[limit]` line and no FAIL line with its id; a feature a PASS `[feature]` line and
  no FAIL line. A row it cannot evaluate is unmet, and a tag or figure naming no row is listed too.

`make release` packs lib/ and docs/ into build/release/dotaper-<git describe>.tar.gz, but refuses
(naming each row) while build/unmet.tsv of the last `make test` holds a row, while that run counted a
FAIL, or when there is no list (then every row counts as unmet). tests/unmet.sh checks the checker
on a small fixture (tests/cases/unmet) and that `make release` refuses.

## Chain picker

    ./dotaper pick --cin 16f --cl 5p [--tmax 1.5n | --amax 300u] [--corner typ|slow] [--json]
    ./dotaper verify tests/cases/picker/r300_tmax [--corner slow]

`pick` first gives the Elrabaa-Elmasry procedure's answer (../shared/refs/000_ace8f31f0d59a62c.txt,
eqs. 1, 4, 10, 11, guideline 4 steps e-i, guideline 5), reported as such, with tau = alpha*Cin,
g and the unit input capacitance fitted by `picker/fit.tcl` on the extracted dotaper_inv_hv_1
(committed as `picker/fit_<corner>.tcl`; the test checks they regenerate identically). It then
returns the realised chain and guarantees the limits on it with its stage-delay model:
predicted delay <= T_max (least eq. (1) area under T_max), area <= A_max (least delay under
A_max), or exit 2 when no realisable chain meets the limit. The first stage honours Cin (whole
fingers, or whole fingers plus one or two narrower fingers drawn by the generator; narrow-finger
capacitance fitted by `picker/fitcin.tcl`, committed as `picker/cin_<corner>.tcl`); exit 2 when
nothing drawable is within 10 %. Values need units (`10f`, `5pF`, `1.5n`, `800ps`; `--amax 300u`
or `300um2` in um2, `3e-10m2`); CL/Cin is at most 1e5. `verify` lays the chain out from our cells
(layout/chain.tcl, folded by layout/chain_fold.tcl: each stage a column cut into rows of at most
80 um, taps at the interval, Metal2 routing per row, Metal3 straps across rows), runs the kit's DRC and netgen
LVS on it, the kit's KLayout LVS on its GDS, extracts it with Magic and simulates it (parallel devices merged) at the chosen corner;
it fails outside the 5 % band, when the extracted delay exceeds T_max x (1 + band), when the area
exceeds A_max, or when the extracted Cin is more than 10 % from the request, and says which.
Method, the paper's answer against the realised optimum, and the proof table: `docs/picker.md`.
In the test run each case of tests/cases/picker is proved at typ and slow (`build/verify/<case>_<corner>.log`,
`make verify`); a proof depends on its case file, so an edited case is proved again on an incremental
make (tests/damage_picker_case.sh).
Bad input exits 2 with one line on stderr.

## Supply-noise study

`make build/docs/study.md` regenerates the study report (study/study.tcl, study/report.tcl; compared
with the committed docs/study.md by `make test`, copied there by `make docs/study.md`): for Cin 16 fF / CL 5 pF, a reference
(the least-area whole-finger chain meeting 1.15 ns, found by search and extraction) and four different
chain variants at its extracted delay (within 2 %): one-taper, area-capped (steps 4e-4i, fewer
stages), slew-limited with a staggered last stage, and decap-padded. Each is laid out, DRC/LVS clean
and extracted, and simulated in one ngspice session per corner (typ, slow) behind a series R-L
supply and return (package: 0.5 ohm / 2 nH; on-chip grid: 2 ohm / 20 pH), with a decap-size sweep
on the reference. Peak IDD, charge per edge, VDD droop and overshoot, ground bounce, rail collapse
and area per variant and edge; the plot of IDD(t) and local VDD(t) is build/study/idd_vdd_typ.png.
Independent check (issues 41 and 47, `study/indep.tcl`, stamps build/study/indep_typ.ok / indep_slow.ok):
every R and L of the session's deck against the supply model the report states (the return
inductor written as L/10 fails naming the element); the report and the deck hold the same circuits
(a chain row or sweep size on one side only fails, naming it); every chain row (five chains, both
models) and every decap-sweep row re-simulated apart, with code of its own (the indep/ runner,
reltol 1e-4), at both corners: delay, peak IDD, charge, droop, overshoot, ground bounce and
rail collapse per edge (the sweep: its worse edge, and its C against the decap cell's capacitance
measured there at the corner), each against the report's number (delay 1 % or 0.2 ps, peak IDD,
Q and C 3 % or 0.02, rail voltages 10 % or 2 mV); each chain's area against its GDS prBoundary
(KLayout), the sweep's decap area against the decap cell's LEF, and the "vs ref" percentages
against the printed figures. Damage in tests/damage_study.sh: each figure type of the reference's
typ package row x2 (delay x0.5); the case c-study-rows (tests/fixtures/: v2-areacap grid delay x0.5,
v3-staggered package peak IDD e2 x2, every typ sweep droop x0.5), on the committed report and as the
same edits on the build's report, fails exactly those rows; a report short by a chain row or a sweep
row, a chain's area x2 and a "vs ref" percentage x2 fail.
What it found and issue 47 fixed: the slow sweep's C column printed the decap cell's typ capacitance
(54.1 fF a cell; 52.1 fF at slow, now printed); and the package model's ringing peaks were not
resolved at ngspice's default truncation-error control, in the session or in the bench (v2-areacap's
typ edge-2 overshoot 38 mV in the session, 42 alone; the reference's edge-1 droop 30 mV, 34 with a
1 ps step): the session now runs with trtol=1 (same run time), the bench with reltol 1e-4, and
docs/study.md was regenerated. The typ session also ran its transient twice (ngspice -b runs the
netlist's .tran again after a .control block that does not quit); it now runs once.
What it found and issue 41 fixed in study/study.tcl: one 10 ohm source fed every pre-driver of the
session, so each chain's input edge was slowed by the others' load (the ringing peaks of the package
model came out some 7 mV, up to 25 %, lower in the session than for the same chain alone); and the
edge windows started 0.4 ns after the input ramp, so edge 1's window took in the start of edge 2.
Each circuit now has its own 10 ohm from the ideal stimulus and each window is the 10 ns from the
start of its ramp (docs/study.md regenerated: the edge-2 droop, peak IDD and the rankings did not
change; the reference's edge-1 figures moved, e.g. droop 48 -> 30 mV, rail collapse 96 -> 27 mV,
typ, package).
The variants are designed by `make study-design` (about 5 min: search and bisection on extracted
delay; `make study-update` commits the result as study/variants.tcl).

## What a cell goes through (Makefile, `flow/`)

1. GDS from the committed `.mag` (`flow/gds.tcl`), DigiBnd, ThickGateOx and pSD
   normalised to the row template (`flow/gds_post.py`).
2. The kit's KLayout DRC (`run_drc.py --no_density`, extra rules on), the cell framed
   by tap cells; the result is read from the report database (`flow/drc.py`). All cells are
   checked in one run of the deck (`flow/drcbatch.py`: the framed cells 10 um apart, each marker
   given to the frame it touches, a marker outside every frame or an incomplete run fails every
   cell): 19 s for 66 cells instead of about 15 s per cell; damage: tests/damage.sh 1b,
   tests/damage_drcdeck.sh 3.
3. Magic extraction: LVS netlist and C-parasitic netlist (`flow/extract.tcl`).
4. netgen LVS against the hand-written `cells/<cell>/<cell>.cdl` with the kit setup;
   the report is parsed, property errors fail (`flow/lvs.tcl`), and so does a pin netgen pairs
   under another name or not at all (`**Mismatch**`, `(no matching pin)`: netgen still calls a
   device-less cell's pin lists "equivalent" then, so those pins are also compared directly).
   The schematic's `.subckt` port order must be the order of the cell's Verilog module (issue 43:
   both LVS steps pair pins by name, so two ports swapped in the .subckt line matched, while a
   netlister instantiates lib/dotaper_hv.cdl by position); it found dlhq_hv_1's model declaring
   GATE before D, against its schematic, layout and LEF (D GATE Q): the model now takes the order
   the cell states (`ports` in its .seq). `tests/lvs_cases.sh` runs issue 43's cases
   (tests/fixtures/c-lvs-inv-damages: inv_hv_1 with nMOS w and pMOS l 1.1 % and 0.9 % off and two
   ports swapped) and the same edits on nand2_hv_1 through both LVS steps: 1.1 % fails both,
   0.9 % matches netgen (its setup tolerance, w and l 1 %) and fails the exact kit deck, the port
   swap fails netgen and matches the kit deck.
4b. The kit's KLayout LVS (`run_lvs.py`, flat) on the delivered GDS: the cell between two
   tap cells, flattened, so its bodies are tied by the taps' diffusion ties (KLayout ignores
   the NWell label), against the cell's CDL plus the tap; the verdict is read from the
   `.lvsdb` (`flow/klvs.py`, `flow/klvs.mk`, stamp `klvs.ok`). The deck's own verdict
   ("Netlists match", strict port mode) is required too, and each top pin must pair with the
   schematic pin of its name: the lvsdb alone matched a nand2 with A and B swapped (damage:
   tests/damage_pinswap.sh). Cells without devices (fill, tap) are checked by the absence of
   extracted devices and by their labelled pins (no net with two pin labels, in the cell and
   between the taps: swapped rail labels join the taps' VDD and VSS).
5. Post-extraction ngspice at typ (mos_tt, 3.3 V, 25 C) and slow (mos_ss, 3.0 V,
   125 C): logic cells against their truth table `cells/<cell>/<cell>.tt`
   (`flow/simcheck.tcl`: every row entered from every row, 5 ns each; ngspice's step is capped
   at 100 ps instead of its default 20 ps, the rows being idle after their edge: a22o_hv_1's 512
   rows in 6 s instead of 22 s, sampled outputs within 0.2 mV); fill, decap and tap get DC
   checks (`flow/dccheck.tcl`, stamps `dc_<corner>.ok`, `tapcheck.ok`). A fill must hold no
   device and no node but VDD and VSS and draw less than 1 pA at VDD. A decap must have every
   device biased on (nMOS gate at VDD over VSS, pMOS gate at VSS over VDD), leak less than 1 nA,
   and its capacitance VDD-VSS (extracted cell, 1 MHz) must be within 5 % of the value it
   states for the corner: `cells/<cell>/<cell>.decap` (typ, slow, fast and the tolerance, read by
   `flow/decap.tcl`) is the one place, and its Liberty (`decap_capacitance`, pF) and datasheet
   quote it. Damage: tests/damage_decap.sh (decap_hv_9 with its pMOS biased off, kit DRC and
   netgen LVS clean, 34 % low: caught; the 5 % boundary on each side; a fill with a device, a
   resistive rail-to-rail path or an extra node). Clock cells: rise/fall balance at FO4 of themselves
   (`flow/clkbal.tcl`; the DUT is the extracted netlist, the shaping stage and the 20 loads the
   same netlist with parallel fingers merged: clkbuf_hv_8 10 s instead of 87 s, delays equal to 0.1 ps).
6. LEF from Magic (`lef write -pinonly`), merged with our SITE into
   `lib/dotaper_hv.lef` (committed; the test compares it with the regenerated one).

Library-level checks: an abutment array of every cell beside every other cell in
flipped and unflipped rows with taps at the 36 um interval (kit DRC; a failure names the cell or
abutted pair each marker touches, `flow/drc.py --cells`; damage: tests/damage_array.sh, a 0.10 um
Metal3 square in a copy of nand2_hv_1 in a small array), and a KLayout
kit-copy check (below). `tests/damage.sh` breaks copies of real
cells (Metal1 spacing cut, poly contact removed, schematic width changed, tap tie
removed, mux A0/A1 pins swapped in the layout, a buffer's inner node cut) and passes
only if the matching check fails naming the cell; `tests/char.sh` adds a Liberty delay
halved and a LEF pin moved off its shape; `tests/damage_libcheck.sh` adds, each caught
naming the cell or site: a pin's input capacitance +50 %, an arc's internal power doubled,
rise/fall tables swapped in the fast corner (`char/resim.tcl`: every cell at every corner
re-simulated off the table grid against the Liberty read by OpenSTA, delay within 5 %,
transition, input capacitance, internal energy and leakage of one state within 10 %), a
pin DIRECTION changed, an OBS removed, the SITE SYMMETRY and SIZE changed, a rail narrowed
in LEF and layout alike (`char/lefsrc.tcl`: SITE, MACRO and pin DIRECTION/USE against
`tech/template.tcl`, the schematic and the Liberty with OpenROAD's LEF reader;
`char/lefcheck.py`: non-pin Metal1 equals OBS and rails span the cell, KLayout's LEF reader).

an nMOS gate/drain swap, a thin-oxide device, X-card MOS (also the CDL check), devices
against a device-less schematic and an unlabelled fill pin; and a block whose every tap has
its N+-to-VDD strap cut, or its N+ tie removed, which both netgen and kit block LVS must fail;
and a block with VDDL shorted to VDD, or one level shifter's VDDL cut (`tests/damage_vddl.sh`).

### CDL style (`cells/*/*.cdl`, `lib/dotaper_hv.cdl`)

MOS devices are M-cards in the form of the kit's own CDL (sg13g2_stdcell.cdl):
`M<name> D G S B sg13_hv_nmos m=1 w=<total width of all fingers> l=<L> ng=<fingers>`.
The kit deck reads `X... sg13_hv_nmos` as a call of an unknown subcircuit (empty reference);
its reader takes the width as w*m and ignores ng. netgen is given an X-card copy
(`flow/cdl_mcards.tcl -netgen`, used by `flow/lvs.tcl` and `flow/block/lvs.tcl`), because
Magic extracts X-cards. A CDL written with `X<name> D G S B sg13_hv_nmos w=W l=L m=M` lines
is converted in place by `tclsh flow/cdl_mcards.tcl cells/*/*.cdl` (then `make
build/lib/dotaper_hv.cdl` and copy it to `lib/`); `build/lib/cdl.ok` fails on any X-card MOS,
naming the cell.

Checks that cannot pass by accident: every check recipe removes its stamp before it runs
and touches it only on success; the runners name every stamp as a make goal and fail any
stamp make reports "not remade because of errors" (`tests/stamps.sh`), so a stale stamp of an
earlier green run is never printed PASS. `flow/drc.py` passes only if `run_drc.py` finished
every deck (exit status and each deck's completion line) and evaluated the thick-oxide rules
NW.c1/d1/e1 and their .dig forms. Damage classes: `tests/damage_stamps.sh` (in a scratch copy
of one cell: broken schematic and truth table must remove the stamps and fail; a failed
extraction must fail the old stamps), `tests/damage_drcdeck.sh` (a copy of the kit deck whose
maximal deck raises at its first line, and one that never outputs NW.c1, must fail DRC).

A test script that dies is a failure (issue 38): every script tests/run.sh runs follows one
protocol (tests/verdicts.sh): it states how many verdict lines it prints (`PLAN N`, before the
checks; a block whose count only a sub-program knows, such as the boundary cases of
tests/gates.sh, states it when the sub-program reports it) and ends with its closing line
`END <script>`. The runner keeps each script's output and exit status (tests/judge.sh:
`run_script`, `judge_script`) and adds a FAIL naming the script for a non-zero exit status, a
verdict count other than the plan, or an output without its closing line. Before, the runner
counted only PASS/FAIL lines and ignored exit status: a script that exited 3 at its first line
vanished with its checks. `tests/runner.sh` runs the judge on tests/cases/runner/ (exit 3 before
any verdict, stopped half-way, a crashed feed, a non-zero exit after all PASS, more verdicts than
planned, no plan: each must fail, named; a complete script must pass).

Kit-copy check (`flow/kitxor.py`, stamp build/xor/xor.ok): every cell against every cell of
sg13g2_stdcell and sg13g2_io, on Activ, GatPoly and Metal1, the kit cell in all 8 orientations
at every 1 nm offset. Metric: C = min over the kit cell's non-empty layers of
area(kit layer AND our layer) / area(kit layer), the share of each kit layer that our cell
covers at that alignment; the check fails at C >= 0.85 and names our cell, the kit cell, the
orientation and the offset. The search is exact: it only drops offsets that a bound proves
below the threshold (area window, 160 nm block bound, branch and bound on rectangle pairs
down to 1 nm); the best offset is measured again with KLayout (kit NOT ours). The IO pads,
clamps, fillers, diodes and GateDecode (36 cells) are not searched because one of their layers
has more area than 0.85 x the largest area of any cell of ours on that layer, so they cannot
reach 0.85; the other IO cells (cores such as sg13g2_io_inv_x1, level shifters,
SecondaryProtection) are searched, and being taller than a row they fit, if at all, only
rotated by 90 degrees into our wider cells.
It finds: a kit cell copied into one of our cells, alone or with our shapes around or on top
of it, mirrored, rotated and moved by any amount (C = 1.000); the same with shapes added
(adding never lowers C); an edited copy as long as at one alignment at least 85 % of each of
the three kit layers is still covered (removing, shrinking or moving shapes lowers C_l by
their share of the layer: sg13g2_inv_1 without its input Metal1 pad, 4 % of its Metal1,
gives 0.959 and fails). It cannot find: a copy in which more than 15 % of one layer's kit
area was removed or moved relative to the rest (e.g. sg13g2_inv_1 with its output Metal1
strip, 23 % of its Metal1, deleted, or its one GatPoly shape moved off its place); a copy
redrawn at other dimensions (scaled, or gates lengthened to thick-oxide size); anything on
other layers (contacts, wells, Metal2 and up); non-Manhattan shapes (exit 2). Threshold:
`$PYTHON_EXE flow/kitxor.py --floor 0.7 build/cells/*/cell.gds` proves C < 0.70 for all 45
cells and every kit cell (no offset survives the bounds; 1.5 min CPU), and `--floor 0.6`
(4 min CPU; neither in CI) measures the largest: C = 0.654, dotaper_inv_hv_1, dotaper_tiehi_hv
and dotaper_tielo_hv against sg13g2_fill_2 rotated 180 degrees, limited by Metal1 (the kit's
rails are 3.78 um apart, ours 4.62 um, so at most one kit rail lies on one of ours). A copy gives
1.000; 0.85 leaves about 0.2 above our closest cell (room for new cells before a false alarm)
and 0.15 below a copy (an edited copy must lose more than 15 % of a layer to pass). Kit cells resemble one another (sg13g2_inv_1 lies at C = 0.93 in
sg13g2_nand2_1 and 0.88 in sg13g2_dfrbp_1), and in a kit cell pasted over our shapes small
kit cells such as sg13g2_fill_1 reach C = 1, so a pasted kit cell is reported together with
other kit cells. Cost: about 25 s on one
core for 45 cells, linear in the number of cells. Damage: `tests/damage_kitxor.sh` pastes
(`tests/kitpaste.py`) sg13g2_inv_1 and sg13g2_dfrbp_1 into copies of built cells under
build/damage_kitxor, (a) at the origin, (b) mirrored and moved 15 nm in x and -10 nm in y
from the aligned place, (c) rotated 180 degrees off the 5 nm grid, and (d) sg13g2_inv_1
without its input pad; each must fail naming both cells (about 25 s). `tests/kitxor_brute.py`
(manual, minutes) compares the search with the value at every 1 nm offset.

Only thick oxide (`flow/thickox.py`, `flow/thickox.mk`, stamp build/cells/<cell>/thickox.ok):
every device of the extracted netlist, of cells/<cell>/<cell>.cdl and of the delivered
lib/dotaper_hv.cdl must be sg13_hv_* (read with KLayout's SPICE reader; X and M cards).
Exceptions (the level shifters' low-voltage side only) are listed in
`tech/thickox_exceptions.txt` (cell, device, model; empty now); the check prints each one it
uses and fails on an entry that names no device. Damage: `tests/damage_thickox.sh`
repaints the pMOS of dotaper_inv_hv_2 as thin oxide in Magic (pmos/pdiff/pdiffc) and writes
sg13_lv_pmos in its CDL; netgen LVS still matches, the check must fail naming the cell.

## Views for users (`char/`, `verilog/`, `lib/`)

Liberty at typ (mos_tt, 3.3 V, 25 C), slow (mos_ss, 3.0 V, 125 C) and fast (mos_ff,
3.6 V, -40 C): `lib/dotaper_hv_{typ_3p30V_25C,slow_3p00V_125C,fast_3p60V_m40C}.lib`
(committed gzipped as `.lib.gz`, about 200 KiB each instead of 950 KiB; `make` or `make char`
unpacks them in place, git ignores the unpacked files), 7x7 NLDM with internal power, leakage per state, pg_pins, from our own ngspice runs
on the extracted netlists (`char/bench.tcl`, `char/liberty.tcl`). Verilog with specify
blocks `lib/dotaper_hv.v`: every path carries its Liberty arc's cell_rise and cell_fall at input
slew 0.15 ns and the cell's second load index (8 fF x drive), as the Liberty prints them, typ by
default and slow under +define+DOTAPER_SLOW (issue 42: until then every path but dly_prog_hv's was
(0, 0), so the delay cells simulated in zero time without an SDF); a clear/preset arc, which has one
table, gives that number for both edges. `build/lib/vdelay.ok` (verilog/delaycheck.tcl) compares
every specify number with the Liberty value it comes from and fails, naming the cell, on a zero, a
swapped rise/fall, a number beyond the Liberty's 6-digit rounding, a path without a Liberty arc or
an arc without a path (damage: tests/damage_vdelay.sh; boundary cases in tests/gates.tcl). Its cells
are those with arcs in either Liberty and those with specify paths in the Verilog together (issue 52:
it walked the typ Liberty's cells, so a Liberty cut to 3 cells passed, the case c-vdelay-partial-lib
in tests/fixtures/, which now fails naming the 65 other cells). The same question for the other
gates that took their items from the input they check (tests/short_inputs.sh cuts whole items out of
a copy and each must fail naming one): verilog/vlimits.tcl and vcheck.tcl take the Liberty's cells
and the modules together; flow/figures.tcl measures no count figure over a Liberty that lacks a
corner or a cell of cells/ (before, a typ Liberty cut to 3 cells turned leakage.negative_count from
6 to 0, met); the block's every-cell check, char/gridcheck.tcl, char/lefcheck.py (given the cells of cells/) and char/lslib.tcl's
checks hold the LEF and the Liberty files against cells/; the ORFS latch map's stub stands in only
for a cell the library lacks; the independent bench holds each logic cell's leakage states and
output functions against its truth table (every input vector covered by exactly one state, a
cell_leakage_power, a function per output: entry type leakage_states in docs/indep.md).
Cell area (issue 51: compared with nothing before, so a Liberty with every area halved passed CI):
`build/lib/area_{typ,slow,fast}.ok` (flow/area.tcl) read each corner's Liberty files (core and level
shifters) with OpenSTA and lib/dotaper_hv.lef with OpenROAD and fail, naming the cell, where `area`
is not the MACRO's width x height (within 1e-6), where a cell has no MACRO and where a MACRO has no
cell; tests/area.sh: the case c-lib-area (tests/fixtures/: every typ area halved) fails naming all 77
cells, one area 1e-5 above and one 1e-5 below fail naming those two, a LEF short by one MACRO and a
Liberty short by one cell fail. Merged CDL `lib/dotaper_hv.cdl`, merged LEF
`lib/dotaper_hv.lef`, one datasheet per cell in `docs/datasheets/` (layout picture of each
cell: build/cells/<cell>/cell.png, `make pngs`), and the comparison
with the kit's 1.2 V cells in `docs/benchmarks.md`. After a layout change:
`make lib-update char-update datasheets docs/benchmarks.md`.

Characterisation cache (CI time). `make char-update` also writes `char/cache/{typ,slow,fast}.dat.gz`:
the bench data of every cell at every corner, each entry keyed by the sha256 of
what the data depends on (the cell's extracted netlist build/cells/<cell>/pex.spice, its
.tt/.seq/.when, char/bench.tcl, char/common.tcl, flow/spice.tcl, tech/template.tcl, and for a
sequential cell also char/seqbench.tcl and char/seq.tcl; `char/cache.tcl`). A combinational cell's
data does not depend on the sequential bench (char/bench.tcl sources it but calls it only for a
cell with a .seq file), so a change there re-runs only the five sequential cells (issue 23; when the
key was split, the combinational entries, all hits under the old key, were re-keyed by
`make char-update` without a new run). A slow or fast bench run (make) takes a
cell's data from the cache only when the key of the current files matches; any change to the
layout, the extraction, the bench or the template misses and runs ngspice. Since issue 40 the typ
corner is cached too (char/cache/typ.dat.gz): characterising it in full took about 32 CPU-minutes
of every CI run, some 20 minutes of a 2-core machine's wall time (measured with a timing shell on
a clean build, 2026-12-17). CI shows that the bench reproduces its committed data by re-running it
at typ for a sample of cells (CHAR_REPRO in char/char.mk: dotaper_inv_hv_1, dotaper_nand2_hv_1,
dotaper_dlhq_hv_1, about 1.5 CPU-minutes) and comparing byte for byte with the cache entry
(`char/repro.sh`, stamps build/char/repro/<cell>.ok; the bench is deterministic: two clean builds
gave byte-identical data; damage in tests/char.sh: one number of inv_hv_1 changed 2 % in a copy of
the typ cache must fail naming the cell). So CI no longer proves that every cell's typ data
regenerates, only the sample's; any change to a cell's netlist, truth table or the bench changes
its key and runs ngspice for it. `tests/char.sh` fails naming the cell if a typ/slow/fast entry is
missing or stale (`char cache`; damage: a key changed and a cell removed in copies of the cache),
char/resim.tcl still re-simulates every cell at all three corners against the committed Liberty,
and the independent bench (indep/) re-derives every entry type at every corner.

Big decks are split: a slew's group of cell copies holding more than 300 devices (`bench::maxdev`)
is run as several equal decks (dly_prog_hv: 28 copies of 48 devices took 74 s as one deck and
4 x 11 s as four; the flip-flop bisection decks likewise), since ngspice's time per copy grows with
the deck; the copies are independent circuits, the results agree to time-grid noise (delays
0.03 %, transitions 0.7 %, peak currents 1 %).

## Cells

See `docs/cells.md` (generated) for sizes and the post-extraction FO4 delay of
`dotaper_inv_hv_1`, `docs/benchmarks.md` for area, Cin, delay and energy against the kit.
Currently 81 cells: inv_hv x1/x2/x3/x4/x6/x8/x12/x16, buf_hv x1/x2/x4/x8/x16 (tapered),
clkbuf_hv x2/x4/x8 and clkinv_hv x2/x4 (balanced rise/fall, for CTS), dly_hv 1-4 stages,
dlygate_hv, dlygate_hv_03/_06 (hold-fix, 0.3/0.6 ns), dly_prog_hv (2-bit programmable delay),
mux2_hv x1/x2, tiehi_hv, tielo_hv, tap_hv, fill_hv 1/2/4 sites, decap_hv 9 and 16 sites, antenna_hv
(N+ diode, CORE ANTENNACELL); logic (issue 14): nand2_hv x1/x2/x4, nor2_hv x1/x2/x4, and2 x1/x2,
or2 x1/x2, nand3, nor3, nand4, nor4, and4, or4, a21oi x1/x2, o21ai x1/x2, nand2b, nor2b, and3, or3,
a22oi, a22o, o22ai, a21o, o21a, a31oi, o31ai, a211oi, o211ai, xor2, xnor2; sequential: dfrbp_hv_1, dfrbp_hv_2, dfsrbp_hv_1, dlhq_hv_1, dlclkp_hv_1; level shifters (issue 15):
lsup_hv x1/x4, lsdn_hv x1/x4 (VDDL pin; report and Liberty notes in docs/levelshift.md: since issue 23
leakage per state from a DC operating point (it had been the mean current of a transient window,
up to 220 x the DC value), internal_power on every arc from both supplies, max_transition on every
pin, A's capacitance by driver equivalence (lsup's A fights a latch through a pass device: 11 fF, not
the 58 fF of its charge), lsup's drive limit (the largest source resistance on A that still switches,
5.9 kOhm typ, 9.8 slow, 4.0 fast) stated as A's max_transition, std_cell_main_rail read from the
LEF's Metal1 rail). The logic cells
come from one generator procedure, `draw_logic` in layout/gen.tcl: per diffusion island the
gate columns and the net of every n and p diffusion column (an Euler ordering of the
series/parallel stacks); nets on both rows meet on the bus track, one-row nets on Metal1
lanes over the diffusion, gates of one input share a poly bar.

Sequential cells (issue 14): dfrbp_hv_1 (positive-edge D flip-flop,
active-low asynchronous clear RESET_B, Q and Q_N), dfsrbp_hv_1 (the same with active-low set SET_B;
both asserted: Q = Q_N = 0), dlhq_hv_1 (transparent-high latch),
dlclkp_hv_1 (integrated clock gate, Liberty `clock_gating_integrated_cell : "latch_posedge"`).
`draw_seq` (layout/gen.tcl) places static gates drawn by `draw_logic` side by side and routes
the nets between them with a Via1 on each pin, a vertical Metal2 stub and a horizontal Metal3
track (as dly_prog); the gate lists are in layout/cells.tcl (flip-flop: the six-NAND
edge-triggered core with RESET_B (and SET_B) buffered and CLK straight into the two clocked NAND3s:
no clock buffer, two stage delays less from CLK to Q; CLK, which feeds two gates, has its Metal3
track as its LEF pin, since its pads carry the internal routing's Via1s). Each
has a `cells/<cell>/<cell>.seq` (pin roles, char/seq.tcl) instead of a truth table:
- `flow/seqcheck.tcl` (flow/seq.mk, stamps seq_typ.ok / seq_slow.ok): a clocked sequence on
  the extracted netlist (capture of 0 and 1, hold with D toggling while the clock is stable,
  reset priority over the clock, asynchronous reset mid-cycle and released while CLK is high;
  latch transparency and hold; clock-gate pass, block and no glitch); every output sampled at
  the end of every step and held within 10 % of VDD over the step.
- `char/seqbench.tcl`: 7x7 arc tables (CLK->Q/Q_N rising_edge, RESET_B->Q/Q_N clear; latch
  GATE->Q rising_edge and D->Q; CLK->GCLK) and, by bisection on a 2x2 grid (slews 0.06 and
  0.7 ns), setup/hold, recovery/removal and min_pulse_width. Transition 20-80 %: until issue 23
  the measurement lines mapped `%h` (50 %) before `%hi` (80 %), so every sequential output
  transition was the 20-50 % time, about half the real value (CLK->Q rise at 0.06 ns / 0.02 pF:
  0.068 ns in the Liberty, 0.144 ns now; char/resim.tcl shares the code and could not see it, the
  independent bench in indep/ did). Energy: each edge's window runs from the start of its input
  ramp to before the next edge's ramp, the first edge at ramp + 4 ns (at 2.4 ns slew the window had
  taken in the reset release and 1.5 ns of the next clock ramp: that row of CLK->Q rise_power was
  41-63 % high). The clock (GATE) pin and the data pin have their own internal_power (seqb::pindefs:
  energy per edge with no output moving, the mean over stored 0 and 1; the clock pin's without `when`, counted by OpenSTA on every
  edge, so the clock arcs hold the rest of an edge's energy; the data pin's with the `when` of the
  state it was measured in: "!CLK", "!GATE"); before, a flip-flop with its clock running and D
  static drew 0 W in OpenSTA. Pass criterion of an offset: the
  output reaches the captured value with its delay at most 10 % above the delay with the data
  settled long before; removal, latch hold and a blocked clock-gate pulse: the output moves by
  less than 10 % of VDD. Liberty groups from char/seqlib.tcl (ff / latch, constraint_template_2x2).
- `char/seqresim.tcl` (tests/char.sh): every constraint at the first grid point, as OpenSTA
  reads it from the Liberty, re-simulated at value + m (must pass) and value - m (must fail),
  m = max(25 ps, 10 %); char/resim.tcl re-simulates the CLK->Q arc (delay, transition, Cin; no
  energy for these cells) and the leakage; indep/ (issue 23) checks every entry type on its own.
- Verilog (verilog/seqmodels.tcl): behavioural model, specify with the paths (the Liberty's delays,
  issue 42) and `$setuphold`,
  `$recrem`, `$width` (worst table value, typ; slow with +define+DOTAPER_SLOW); Icarus ignores
  specify timing checks, so the same limits are also checked behaviourally (outside SYNTHESIS):
  a violation toggles the notifier and makes the state X. Clear and preset are level-sensitive:
  releasing one while the other is held applies the other at once (issue 37: the model of
  dfsrbp_hv_1 kept Q = 0 when RESET_B rose under a low SET_B; the extracted cell and the
  Liberty's clear/preset statement give Q = 1).
  Checked (issue 50): `build/lib/vcheck.ok` (verilog/vcheck.tcl) compares every localparam and every
  specify number of every sequential module, typ and slow, with the worst value of the Liberty
  table it comes from (largest of the pin's rise/fall_constraint tables, 0 when all are negative;
  min_pulse_width_high/low) within the 4 decimals printed, and fails, naming the cell, on a number
  off (saying when it is the table's least), a Liberty limit with no model number, a model number
  with no Liberty table, and a cell on one side only; `build/lib/vlimits.ok` (verilog/vlimits.tcl)
  runs every limit in Icarus at typ and slow, the checked event 5 ps inside the Liberty's worst
  value (the state must become x) and 5 ps outside (the clean result), and the rows of the case
  c-vcheck-limits (tests/cases/vcheck/, from tests/fixtures/c-vcheck-limits). Damage
  (tests/damage_vcheck.sh): models generated with the least constraint of each table fail both on
  every sequential cell and the case's rows (D 0.33 ns before the edge gives 1, not x); a specify
  number off, a localparam gone, a Liberty without the clock gate fail. It found that the removal
  check never fired: it was timed from the last clock edge that came while clear and preset were
  released, so a clock edge under reset followed by the release within the removal time passed;
  it is now timed from every rising clock edge (dfsrbp_hv_1's SET_B removal, 6.25 ps at typ, is the
  one removal limit above 0).
- `flow/seqwalk.tcl` (issue 37; flow/seq.mk, stamps walk_typ.ok / walk_slow.ok): the Verilog
  model of lib/dotaper_hv.v (Icarus; +define+DOTAPER_SLOW at slow) against the C-extracted netlist
  (ngspice, typ and slow) on a seeded random walk of 200 single-input steps of 10 ns (seed from
  the cell name; first step clear asserted / latch open), 5 fF per output, sampled 0.5 ns before
  each step ends (above 80 % of VDD 1, below 20 % 0); any differing sample fails naming the cell,
  corner and row. The case tests/fixtures/c-dfsrbp-release (from ../shared/cases: RESET_B released
  under SET_B) runs the same way against its expected columns (stamps case_c-dfsrbp-release_*.ok).
  About 1 CPU-minute for all.
- Damage (tests/damage_seq.sh): the flip-flop with its clock phases swapped and with its output
  latch's feedback cut must fail the sequence check naming the cell; a Liberty whose setup of
  dfrbp_hv_1 is zeroed must fail char/seqresim.tcl; a setup violation in Icarus must give X;
  library Verilog copies with dfrbp_hv_1's clear made synchronous and with dfsrbp_hv_1's fault of
  issue 37 must fail the walk (and the case) naming the cell.
dfrbp_hv_2 (the same flip-flop with two-finger Q and Q_N inverters) was left out in sessions 4 and 5:
char/seqresim.tcl failed its setup rechecks by a few ps beyond the 25 ps margin. The cause was the
bench's ngspice accuracy, not the cell: at reltol 1e-3 the reference CLK->Q delay of one case was
420.5 ps in the bench's small deck and 402.3 ps in seqresim's large deck (ngspice's time steps depend
on what else is in the deck), which moved the 10 % criterion by 18 ps. char/seqbench.tcl now runs at
reltol 1e-4 (both decks 403.0 / 403.1 ps; about 1.5 x the time), and all five sequential cells pass
seqresim at typ, slow and fast; dfrbp_hv_2 is in the library.

## Buffer taper and delay family (issue 13, items 2 and 3)

buf_hv_N: the first stage is the fewest whole fingers whose step up to the N-finger output
stage is at most the optimum taper of our fitted stage model (picker/fit_typ.tcl; the minimum
of eq. (4) of ../shared/refs/000_ace8f31f0d59a62c.txt over N gives ln f = 1 + g/f, f = 3.28):
first stages 1, 1, 2, 3, 5 fingers for x1..x16 (layout/cells.tcl `buf_first`). dly_hv_N: a narrow
minimum-length input inverter (Wn 0.40 / Wp 0.80 um), N narrow inverters of L 1.45 um (one per
stage), a narrow restoring inverter when N is odd, a one-finger output inverter
(`dly_chain`; `draw_stages` takes per-stage widths). dlygate_hv_06 is dly_hv_1 with L 1.2 um,
dlygate_hv_03 a narrow L 0.8 um inverter into the output inverter. `make family`
(char/family.mk, char/family.tcl; tests/family.sh) simulates the extracted cells with ngspice
at typ and slow and checks: each pair buf_hv_N / buf_hv_2N at 8 N Cin(inv_hv_1) the larger
>= 15 % faster (mean of both edges); no buffer slower, on either edge, than a smaller one at any
load from its own FO4 load (4 x its Cin) to the smaller one's table limit (Cu x 2^(k/2) grid);
every delay cell Cin <= 10 fF; dly_hv_1..4 delays increasing; at typ the delay per stage
(least-squares slope over dly_hv_1..4) within 10 % of the first release's and the energy per
edge per stage at most half of it, the first release's cells being regenerated from
tests/cases/family/ref_dly.txt; the hold-fix classes (250-350, 500-700 ps typ). Figures:
docs/family.md. Damage: tests/damage_family.sh (buf_hv_4 with buf_hv_2's first stage, buf_hv_16
replaced by buf_hv_8, the first-release dly_hv_2 / dly_hv_1..4, minimum-length inner stages,
dly_hv_3 replaced by dly_hv_2, dlygate_hv_03 replaced by dlygate_hv_06).

## Synthesis

`make synth` (flow/synth/synth.mk) maps ORFS's gcd with yosys (`dfflibmap` puts every
flip-flop on dotaper_dfrbp_hv_1, RESET_B tied inactive; `abc -liberty` on the typ
Liberty) and, for comparison, with the mux2 techmap; tests/synth.sh fails if a generic
flip-flop is left; both netlists are proven equal to the RTL with our Verilog models (yosys miter
+ `sat -tempinduct`). Result: docs/synth.md.

## OpenROAD-flow-scripts platform (issue 14)

`flow/orfs/` is an ORFS platform for the library: `config.mk` (our LEF/Liberty/GDS, site, tie
cells dotaper_tiehi_hv/tielo_hv, min buffer dotaper_buf_hv_1, ABC driver dotaper_buf_hv_4, fill
cells = every dotaper_fill_hv_* of the LEF, don't-use delay/tap/fill/decap cells, CTS buffer
list = the dotaper_clkbuf_hv_* of the LEF when there are any, else dotaper_buf_hv_*; change
`CTS_BUF_LIST` there), `make_tracks.tcl` (Metal2 on x = m2_xoff + k*site_w, Metal1 on
y = m1_yoff + k*track_h; upper layers from the kit's tech LEF), `tapcell.tcl` (dotaper_tap_hv as
tap and end cap at tap_max), `pdn.tcl` (Metal1 followpins of rail_w, Metal4/Metal5 straps),
`fastroute.tcl` (signals on Metal2..Metal5), `cells_latch.v` / `cells_clkgate.v` (yosys maps to
dotaper_dlhq_hv_1 and dotaper_dlclkp_hv_1; the latch map is switched on by config.mk only when
the Liberty has its cell; a design opts into the clock gate with `VERILOG_DEFINES += -DOPENROAD_CLKGATE`).
Every template number is read from tech/template.tcl (copied in as template.tcl and, for
config.mk, as template.mk by `flow/orfs/tplmk.tcl`). `make orfs-platform` builds the platform
directory build/orfs/platform/ from these sources, lib/dotaper_hv.lef, lib/*.lib,
build/cells/*/cell.gds and the kit files of `$FLOW_HOME/platforms/ihp-sg13g2` (tech LEF, KLayout
tech/layer map, OpenRCX rules, setRC.tcl); nothing of ORFS is committed.

`make orfs` (flow/orfs/orfs.mk) runs ORFS synth -> floorplan -> place -> cts -> route -> finish on
tests/cases/orfs/cmp8 (an 8-bit window comparator with a constant id; combinational, so CTS finds
no clock), then: `flow/orfs/platcheck.tcl` on 6_final.odb (rows on our site and grid, Metal1/Metal2
tracks, followpins on every rail, every row filled, tapless runs <= tap_max), kit DRC of the merged
6_final.gds (flow/drc.py, no waiver), Magic extraction + netgen LVS against the routed netlist
(write_cdl with our cell schematics, flow/block/extract.tcl and lvs.tcl) and a yosys proof that
6_final.v equals the RTL with our Verilog models. `tests/orfs.sh` prints one line per check;
`tests/damage_orfs.sh` runs platform copies with Metal2 tracks off by half a pitch, taps at twice
the interval and narrow followpins to the floorplan, and the platform check must fail naming each;
a latch map with a wrong port must fail the map check. CI: about 2 min 10 s on 2 cores (ORFS run
about 90 s of it, mostly pin access and detailed routing).

ORFS's gcd, signed off: `make gcd` (flow/orfs/gcd.mk; report build/docs/gcd.md, which `make gcd` compares
with the committed docs/gcd.md and fails, naming the first differing line, while they differ: docs/gcd.md
is compared there, not in CI; `make gcd-update` copies it). ORFS runs
$FLOW_HOME/designs/src/gcd/gcd.v (read at build time) with tests/cases/orfs/gcd/config.mk and
constraint.sdc (ORFS's gcd SDC with a 12.0 ns clock and the sign-off spec's values) to the merged GDS; then the checks of `make orfs`
(platform check, kit DRC, netgen LVS, routed netlist = RTL), the kit's KLayout LVS of the merged GDS
(flow/klvs.py block: strict port mode, on a copy whose only texts are the top cell's), OpenSTA at typ,
slow and fast with our Liberty and per-corner parasitics (flow/orfs/rcx.tcl, flow/orfs/sta.tcl in the sign-off
spec's mode, issue 49: setup met at slow and typ, hold at fast, slow and typ, every driven net annotated, no unconstrained endpoint; Fmax = 1/(T - WNS) per corner; SDF per
corner), and an Icarus simulation of the routed netlist with lib/dotaper_hv.v and the typ SDF at the
SDC's clock in lock-step with gcd's RTL (flow/orfs/gls.sh, self-checking testbench
tests/cases/orfs/gcd/gcd_tb.sv). tests/damage_gcd.sh (part of the target) breaks copies: a NAND2
made a NOR2 and a clock 20 % above Fmax (the I/O delays at their value for the SDC's clock) must fail the simulation; an SDC without output delays, a SPEF
without one net, a slow Liberty without a used cell, a too-short clock and a 1.5 ns hold uncertainty must
fail STA; a NAND2 with input and output swapped in the CDL must fail KLayout LVS. For reference the same
target runs ORFS's own ihp-sg13g2 gcd (the kit's 1.2 V cells, ORFS's config unchanged) and the same STA
with the kit's Liberty. Not in `make test`: the whole target costs about 20 CPU-minutes (build/orfs/gcd_times.md,
written by `make gcd` and not compared, gives each step's time).

## Programmable delay (dly_prog_hv, issue 16)

`dotaper_dly_prog_hv` (A, S1, S0 -> Y): three dly_hv_1 stages give taps T0 = A .. T3, a tree of
three mux2 picks tap {S1,S0} (layout/gen.tcl `draw_dlyprog`: the generator's stage and mux
primitives drawn in place, Metal2 stubs to Metal3 tracks). `cells/<cell>/<cell>.when` (S1 S0)
makes char/ split its A->Y arc per code: Liberty `when`/`sdf_cond`, Verilog `if (...)` paths with
the per-code delays at typ (slow with `+define+DOTAPER_SLOW`). `make codemap` (char/codemap.mk,
tests/codemap.sh): ngspice on the extracted netlist per code vs the Icarus run of the library
Verilog within 5 %, delays increasing with >= 12 % steps, and no Y glitch on any code change with
A static. Damage: tests/damage_dlyprog.sh. Code map, DNL/INL and code-change behaviour:
docs/datasheets/dotaper_dly_prog_hv.md.

## npn13G2 output stage (issue 17)

`make docs/npn13g2.md` (bicmos/npn.tcl, circuit in bicmos/circuit.tcl; about 3.5 min CPU) simulates
an FSBiCMOS-style buffer (Fig. 1c of ../shared/refs/000_ace8f31f0d59a62c.txt) with npn13G2 and with
npn13G2V over HBT corners x MOS corners x VDD 3.0/3.3/3.6 V x loads, tabulates the worst V_CE, V_CB,
V_BE and reverse V_BE of every HBT against the process-spec minimum breakdown voltages and the
model file's limits, fits eqs. (7)-(9) from eight simulations (held-out residuals stated),
computes the crossover against our CMOS chain, and derives the verdict from the table: today
EXCLUDED (V_CE reaches the full supply on the off HBT). `./dotaper pick ... --bicmos` reads that
verdict and answers with the CMOS chain, citing the report. tests/npn.sh: regenerated = committed,
verdict consistent with the table, and a damage run (every limit x3) that must flip it to IN.
Schematic level only: no HBT layout was drawn, since the variant is excluded.

## Timing (measured)

- CI on 2 cores (issue 40): the measuring run is `taskset -c 0,1 bash .ci/run` on a clean clone
  (../shared beside it); tests/run.sh writes the figure `ci.wall_2cores_min` itself when nproc is 2
  and build/ was clean, and fails the run when it is over 60 min (tests/judge.sh `ci_wall_ok`,
  boundary cases in tests/gates.sh). On other machines the figure stays "not built" (a note with
  the time on their cores). Where the time went (a timing make SHELL on a clean build, 4 jobs, the
  first make of tests/run.sh, CPU-minutes): typ characterisation about 32 (now cached, above),
  kit KLayout LVS of every cell 8.2, picker proofs 7.4, block 5.1, npn 3.5, post-extraction
  simulations 2.7, the study's two sessions about 10; the independent bench (indep/) about 30
  after issue 39's sampling, now cached too: its measurements are kept in indep/cache/<corner>.meas.gz
  (`make indep-update`; indep/cache.tcl), keyed by the sha256 of the cell's netlist, the Liberty
  its points come from, the bench's scripts and the cell's files; a cell whose key matches takes
  them from there, any other is simulated. The comparison with the Liberty (tests/indep.sh) runs on
  every CI run; CI re-simulates a sample (INDEP_REPRO in indep/indep.mk: inv_hv_1 typ, nand2_hv_1
  slow, dlhq_hv_1 fast) and compares every measurement line with the cache (indep/repro.sh, stamps
  build/indep/repro/*.ok; damage in tests/damage_indep.sh: one delay 2 % off in a copy of the
  cache fails naming the cell), and build/indep/cache_<corner>.ok fails on a stale entry. The CPU
  time tests/indep.sh reports (build/indep/times.md) is that of the runs the measurements came from.
  Measured here (`taskset -c 0,1 bash .ci/run`, clean clone, ../shared beside it, the other 6 cores
  busy with other work): 10bf587 (before issue 40) 78.1 min (issue 40's report); 8f1feae (typ
  characterisation cached, the independent bench not yet) 59.7 min, its own figure
  `ci.wall_2cores_min` 59.7 (4 FAIL lines of a missing folder, fixed in f7bb4e1); the first make
  took 44 min of it, 19 min of that in the independent bench. f7bb4e1 (issues 37-44, both caches):
  48.4 min, its own figure 48.4 (PASS, at most 60), 2656 passed, 1 failed (a comment naming the
  shared folder, fixed in 5f82621); the first make 33 min of it. The same commit on 6 cores
  (`taskset -c 2-7`, beside the 2-core run): 22.5 min. 61426d0: 2 cores 47.9 min (its own figure
  47.9, 2657 passed, 0 failed), 6 cores beside it 23.4 min (2656 passed, 0 failed).
  Session 10 (issues 47-52), clean clones: 4c99a0e on 4 cores beside `make gcd` and another CI: 55.0 min,
  2860 passed, 1 failed (area_fast: a make wildcard missed the core .lib, fixed in 8982ef5); 8982ef5 on
  2 cores (`taskset -c 0,1`), beside another clean-clone CI on 2 other cores for its first 34 min:
  95.1 min, 2870 passed, 5 failed: the run's own 2-core figure (95.0, over 60: FAIL) and 4 unmet-checker
  fixture cases (a required-corner rule in flow/unmet.tcl, reverted in the next commit). Its first make
  took 63 min of it (the block's P&R 11 min, mostly detailed-route pin access since the decaps and the
  antenna cell joined it in issue 44; char.sh 20 min). Not re-measured alone: the 2-core figure of this
  state is not known to be within 60 min here.
- `rm -rf build/orfs/gcd build/orfs/kit_gcd; make -j2 gcd` (ORFS gcd on our cells and on the kit's, NUM_CORES=2
  each, every sign-off step, damage): 697 s wall, 1255 s CPU (21 min; our ORFS run about 10 min CPU of it,
  the kit's 7 min, Magic extraction + netgen LVS 2 min, kit DRC 45 s). Each step's time is in build/orfs/gcd_times.md (written by `make gcd`).
  Session 5, 79 cells, `make -j3 gcd` pinned to 6 cores: 463 s wall, 19 min CPU.
  Session 6, 81 cells, 5.0 ns clock, `make -j3 gcd` beside other jobs on 8 cores: 609 s wall, 16 min CPU;
  signed off, Fmax typ 207.5 MHz (0.48 x the kit's 434.7), cell area 10372 um2 (1.86 x).
  Session 10 (issue 49), the sign-off spec's constraints, 12.0 ns clock, `make -j3 gcd` on 4 cores beside CI:
  ORFS 532 s; setup met at slow (WNS 1.20 ns) and typ, hold at fast, slow and typ; Fmax typ 127.6,
  slow 92.6 MHz (docs/gcd.md); the spec's slowcold and fasthot corners have no Liberty (UNMET).
- `rm -rf build/block; taskset -c 0,1 tests/block.sh` (`make block`: P&R, GDS, kit DRC, LVS, STA, PNG, report; 2 cores): 51 s.
- `rm -rf build/char build/verilog; taskset -c 0,1 make -j2 char` (Liberty for 3 corners, Verilog, CDL; 27 cells, 2 cores): 2 min 50 s (334 s CPU).
- Full CI (`bash .ci/run` = `make test` on a clean clone). Session 3 (66 cells): 3340 s on the CI
  machine; here a clean clone pinned to 2 cores was still in the Liberty re-simulation after 83 min.
  Session 5, before its changes (79 cells, commit 809eb68): the build phase alone took 38 min 55 s
  wall and 195 min CPU on 6 cores here (121 min of it ngspice characterisation at three corners);
  a clean clone pinned to 2 cores was still characterising after 39 min. After the changes
  (char/cache for slow and fast, big decks split, simcheck step cap, merged-finger clkbal loads,
  damage scripts J at a time), a clean clone of 3f090da pinned to 2 cores here
  (`taskset -c 0,1 bash .ci/run`, the other 6 cores busy with other runs): 62 min 30 s wall,
  118.6 min user CPU, 1728 passed, 1 failed (the dlclkp_hv_1 seqresim fixed in the next commit);
  the first make (every build goal) 47.5 min of it, tests/char.sh about 13 min, the damage
  scripts 4 min. This machine has run about 1.5 x slower than the CI machine (session 3's
  figures), so about 42 min is expected there: near the 45 min target, not yet comfortably under it.
  A clean clone of 191db93 on all 8 cores here (`bash .ci/run`): 1729 passed, 0 failed, 22 min 2 s
  wall, 119.3 min user CPU.
  CI ran that state (stop 19) in 1332 s. Session 6 (81 cells, pMOS L 0.40, sequential bench at
  reltol 1e-4): a clean clone of 4fb343b pinned to 2 cores here (`taskset -c 0,1 bash .ci/run`,
  other cores partly busy): 1769 passed, 0 failed, 64 min 38 s wall, 123.7 min user CPU, about
  3 % more than stop 19's 62.5 min here, so about 23 min is expected on CI.
  After the Liberty went gzipped (lib/*.lib.gz), a clean clone of c83660e on all 8 cores here:
  1769 passed, 0 failed, 22 min 46 s wall, 112.9 min user CPU.
  Session 7 (issue 22: unmet list, gates, decap/fill DC, LVS verdicts, generator, kit and report
  checks): a clean clone of a7429c9 pinned to 6 cores (`taskset -c 2-7 bash .ci/run`) while a clean
  clone of the previous commit ran pinned to the other 2 cores: 2178 passed, 0 failed, 58.6 min wall,
  the unmet list at its end (74 of 197 rows). The 2-core run (`taskset -c 0,1`, beside it) took
  about 2 hours here (its first make alone about 1 h 40 min): CI's time on 2 cores is not known from
  this machine, whose cores were shared by the two runs; `ci.wall_2cores_min` stays in the unmet list
  until a 2-core run from a clean build/ measures it.
  Session 8 (issue 23: the independent bench adds about 23 CPU-minutes): a clean clone of b8c9f30
  pinned to 6 cores (`taskset -c 2-7 bash .ci/run`): 2427 passed, 0 failed, 59 min wall. A 2-core
  clean clone of db3ed89 (`taskset -c 0,1`, beside other work) took 94 min for its first make alone
  and was stopped in its tests to free its cores; the 2-core time stays unmeasured (over 94 min).
- Sequential cells (issue 14): characterisation of the four cells at three corners
  (`make build/char/{typ,slow,fast}/<cell>.dat`, char/seqbench.tcl) took 39 min 49 s CPU on a
  machine loaded to 20-25 by other jobs (about 3.3 min per cell and corner; the bisection is
  about 60 % of it); not re-measured idle. Their per-cell checks (DRC, 2 LVS, sequence check at
  2 corners, LEF) cost about as much as a logic cell.
- One-cell check after editing its layout (`make -j2 build/cells/C/{drc,lvs,sim_typ,sim_slow}.ok
  build/cells/C/cell.lef`, 2 cores): 8 s. `make test` then rebuilds only what depends on
  files that really changed (netlists and LEF are replaced only when their content differs).
- `./dotaper verify`, pick to verified extracted delay (one core, machine otherwise idle
  except where noted): 15 s (2 stages) to 29 s for a ratio-5000 minimum-delay chain
  (`--cin 8.1f --cl 40p`: 1,3,10,33,107,351,1103 fingers, folded into 14 rows of at most 80 um;
  13 min as one 1.9 mm row before the simulation used the merged-device netlist); the layout is reused for the second corner when
  the stages are equal. All 9 cases x 2 corners (`taskset -c 0,1 make -j2 verify`, clean
  build/verify and build/chains): 7 min 38 s wall under a load of 20 from other jobs,
  5 min 04 s CPU, so about 3 min on 2 free cores.

## Block

`make block` (flow/block/block.mk) places and routes tests/cases/block/dotaper_block.v, a clock delay
and distribution block using every cell of the LEF (issue 44: the antenna diode on a net, the decap
cells as fillers before the fill cells; `build/block/cells.ok`, flow/block/cells.tcl, fails naming
any LEF MACRO the routed block does not hold; until then the decaps and the antenna cell were left
out, the decaps "for M1.b", which no run had shown: with them the kit DRC is clean and both LVS
match; the block's Magic extraction drops DigiBnd from its GDS copy, under which Magic read the
antenna diode as 1.86 x 1.86 um instead of 0.48 x 0.31 um), with OpenROAD on our SITE (flow/block/pnr.tcl), merges
the GDS with KLayout, and signs it off: kit DRC, Magic extraction + netgen LVS against the routed
netlist, OpenSTA at the sign-off spec's corners (below). The netgen LVS extracts a copy of the GDS without the
labels off the metal layers (`flow/block/metal_labels.py`), so a tapless cell's NWell `VDD`
label ties nothing: only the taps' diffusion ties do. The kit's KLayout LVS checks the block
too, flat (`build/block/klvs.ok`, flow/klvs.mk). Results and the picture: docs/block.md (generated as build/docs/block.md, compared by `make test`),
build/block/block.png; the steps' run times: build/block/times.md (not compared).
The block has a second supply (issue 15): its inputs enter from a 1.2 V domain through
lsup_hv_1/4 and data_out and status leave through lsdn_hv_1/4; VDDL is its own block pin
(Metal5), reached by OpenROAD's pdn through one Metal2 stripe over the shifters' VDDL straps
(the shifters are placed in one column). `build/block/vddl.ok` (flow/block/vddl.tcl) checks on
the Magic extraction that every shifter's VDDL pin is on VDDL, no other pin is, and VDDL, VDD
and VSS stay apart; `tests/damage_vddl.sh` shorts VDDL to VDD and cuts one shifter's VDDL in
copies of the block GDS: netgen block LVS and the VDDL check must both fail, the latter naming
the shifter or the short.

## Sign-off spec in every timing flow (issue 49)

`spec/signoff.tsv` (the shared sign-off spec) is what every timing flow uses, through
`flow/signoff.tcl`: the routed block's STA (flow/block/sta.tcl) and the ORFS sign-off STA
(flow/orfs/sta.tcl, spec mode: cmp8 in CI, gcd in `make gcd`) time every corner of the spec that has
a Liberty in lib/ (typ, slow, fast), each with parasitics that OpenRCX extracts from the routed layout
with the kit's rule set paired with that corner (libs.tech/librelane/openrcx: typ nom, slow max, fast
min; flow/orfs/rcx.tcl for ORFS results), and sign off setup at the spec's check.setup corners and hold
at its check.hold corners; the block applies the spec's derates (late 1.05 / early 0.95), clock
uncertainty (setup 0.10, hold 0.05 ns), limits (clock max_transition 0.50, design 1.50 ns, max_fanout
16), I/O delays (20 % of the period), input transition (0.20 ns) and output load (0.020 pF on every
output) from the spec (so::apply; its virtual clock went from 20 to 30 ns, which the spec's I/O delays
and derate need at slow); the designs' own SDC (tests/cases/orfs/*/constraint.sdc) state the same
values, and ORFS carries them into the SDC it writes (6_final.sdc); ORFS's own final extraction uses
the kit's nom rules, the pair of its typ Liberty (flow/orfs/config.mk `RCX_RULES`; before: the
platform's rcx_patterns.rules for every corner). `tests/signoff.sh` (run by `make test` after the
block and cmp8) reads what each flow really used: the SDC OpenSTA wrote for the block
(build/block/block.sdc, write_sdc), the SDC ORFS wrote for cmp8, each flow's record of ports, corners
with Liberty and rule set and the corners signed off (signoff.rec), ORFS's LIB_FILES and RCX_RULES as
its make prints them, and every design's own SDC; it fails naming flow and row on each value that
differs (numbers equal within 1e-6 relative: a derate of 1.049 or 1.051 fails), on an output without
the load, an input without transition or delay, a corner timed with another Liberty or rule set, a
spec corner not signed off; a missing or garbled SDC, record or spec exits 2. Damage in the same
script: 18 copies (each value just past the spec on each side, rows missing, the block's constraints
before this issue, tests/cases/signoff/). `make gcd` checks gcd's written SDC and record the same way
(build/orfs/gcd/spec.ok); gcd's clock went from 5.0 to 12.0 ns so that setup closes at slow, which the
spec signs off (5.0 ns closed typ only).
**Not met:** the spec's corners slowcold (3.00 V, -40 C) and fasthot (3.60 V, 125 C) have no Liberty
(the library is characterised at typ, slow and fast), so setup at slowcold and hold at fasthot are
signed off by no flow: tests/signoff.sh prints them as UNMET, naming flow, row and corner, and the
figure `signoff.spec_mismatch_count` counts them (2: check.setup, check.hold), so the unmet list holds
that row.

## Layout sources

`cells/<cell>/<cell>.mag` are produced by the generator `layout/gen.tcl`
(`make layouts`) from the template and committed; the flow starts from the `.mag`.
The generator exits 2 on bad input (an unknown name in env `CELLS`, a malformed `SPEC` or
`layout/cells.tcl`) and 1 when a cell's drawing raised an error (one line `ERROR <cell>: ...`
per such cell, which is not saved; the other cells are drawn as always); its last line
`gen: N layouts written` says it ran to the end. Env `MAGOUT` writes into another folder.

Check `build/gen/gen.ok` (in `make checks` and the test run; about 1.5 s): every cell drawn again
into `build/gen/mag` and compared with the committed `cells/<cell>/<cell>.mag`
(`flow/gencmp.tcl`): every line in order and exactly, but Magic's `timestamp` line (the time
the file was written). It fails, naming each cell, on any other difference, on a committed cell
the generator does not draw and on a drawn cell that is not committed, and when the generator
fails. Damage (`tests/damage_gen.sh`): a copy of the committed tree with one Metal1 rectangle
of one cell 10 nm taller fails naming that cell only; fixtures in `tests/cases/gen` give the
boundary (0 differing cells passes, 1 coordinate off by one 5 nm unit fails); an unknown cell,
a malformed SPEC and a drawing error make the generator exit non-zero with one line naming it.

## Independent Liberty bench (issue 23, `indep/`)

Every Liberty entry type of every cell at every corner (typ, slow, fast; the level shifters against
their own Liberty) is re-derived by an ngspice bench that shares nothing with char/ (its own decks,
stimulus, thresholds, measurements and interpolation; method, criteria and tolerances in
indep/README.md): each arc's delay, transition and energy at grid and off-grid points that, over the
cell's arcs, sample every row and every column of every table at a grid point and every slew and
load interval off the grid (issue 39: before, one grid and one off-grid point per arc never reached
the 2.4 ns row, so a Liberty with that row of every cell_rise table made 0.7x passed), each input
pin's capacitance by driver equivalence (both edges) and energy, every leakage state, every
constraint at two slew pairs, min_pulse_width, max_capacitance/max_transition against the tables,
timing_sense and function by simulation, the level shifters' supply pins. Tolerances: delay 5 %,
transition 10 %, capacitance 5 %, energy 10 % (or 1 % of C·V² of the load, whichever is larger),
leakage 20 %, constraints max(25 ps, 10 %). `make indep` makes build/indep/<corner>/<cell>.meas (one ngspice run per cell and
corner, or the committed measurement from indep/cache when its key matches; a CI goal), `bash tests/indep.sh` judges the built Liberty from
the measurements, writes build/docs/indep.md (compared with docs/indep.md: per entry type and corner
the number compared, out of tolerance, the worst error and where) and fails on any entry out of
tolerance except the types issue 24 fixes (input capacitance, max_capacitance/max_transition
consistency, min_pulse_width at slow clock edges, leakage states), the classes still open in issue
23 (the asynchronous arcs' loading and RESET_B removal/pulse width: pessimistic errors only) and the
entries listed one by one in indep/known.tsv (each noted only within 0.02 of its listed error; a listed
entry no longer out of tolerance fails, so the list is kept exact): those are counted in the unmet
figure `liberty.indep_out_of_tolerance_count`. No class excuses a slew interval of every cell any
more (issue 39 removed the two that did).

**Not met (issue 39): the committed Liberty is not within the stated tolerances everywhere.** The
full sampling found 74 entries out of tolerance, 69 of them still listed (indep/known.tsv, docs/indep.md), most of them
optimistic: delays 5-13 % low off the grid between the 0.06 and 0.15 ns slew rows (every inverter
size, nor2, clkinv) and between 1.3 and 2.4 ns (nor2/3/4, a21oi, or4), where the 7-point slew axis
misses the curve; falling-output internal energies 10-32 % high between 0.06 and 0.15 ns; grid
points at 2.4 ns slew and 1 fF where 6-32 ps delays differ by 0.4-1.9 ps from the bench;
lsdn's rise transition at 0.8 ns (+14-17 %); the select-pin energy of mux2 and dly_prog. The
delays need a denser slew axis (rows near 0.1 ns and between 1.3 and 2.4 ns) and so a
re-characterisation of every cell at three corners; the others are not understood yet. Until then
the Liberty's accuracy claim holds only outside these 69 points.
The other five (the clock gate's falling CLK->GCLK edge at slow: cell_fall at (0.15 ns, 0.16 pF),
fall_transition at (1.3 ns, 0.11 pF), three fall_power entries) were the bench's error, not the
Liberty's (issue 48): its clock-gate copy let CLK fall 2.5 ns after the CLK rise that sets GCLK high,
and at slow GCLK was still rising (76 % of VDD at (1.3 ns, 0.11 pF)), so the bench measured a fall
from below VDD and took the tail of the rising edge into its 20-80 % transition (2.43 ns against
the cell's 0.63) and its energy. The Liberty was right (0.6325 / 1.0893 ns and 0.9106 / 1.0907 ns; two
simulations made apart agree within 0.2 %). The bench now starts every sequential arc's measured
edge after the state-setting edges plus 1.5 x the slowest settling of the cell's arcs at that load
(indep/seqsim.tcl), and its check calls an output more than 1 % of VDD off its rail at the start of a
measured edge a bench error, never a Liberty error (indep/check.tcl ind::unsettled); no other entry
changed class. The case c-icg-slow-fall (tests/fixtures/) runs in CI against its expected numbers
(tests/indep_case.sh: the cell simulated by the bench, both points within 5 % delay and 10 %
transition; the bench's measurement before the fix, tests/cases/indep/, fails both points). `bash tests/damage_indep.sh`: a transition table x2 on a
second arc, a timing_sense flipped, a function changed in the slow corner only, max_capacitance x10,
an input capacitance x2 on a second pin and a level shifter's related_power_pin swapped, each planted
in a Liberty copy, caught by the check naming the cell; and (issue 39) the 2.4 ns row of every
cell_rise table x0.7 in a whole typ Liberty copy, caught on every one of the 68 cells with such a table. Boundary cases: tests/indep_gates.tcl (part
of tests/gates.sh). CPU time of all 243 runs (build/indep/times.md): 31.0 CPU-minutes here with the sampling of issue 39 and the later measured edges of issue 48 (29.5 before issue 48)
(20.9 before it), against
a target of 10; the sequential cells take about 60 % of it.

What it found and this issue fixed: every sequential output transition was half the real value
(char/seqbench.tcl, above); the flip-flops, latch and clock gate had no clock-pin energy; the level
shifters' leakage, energy, limits, A capacitance and main rail (docs/levelshift.md).

## Gates and their boundary cases

Each check with a limit compares through a named procedure of its own script, where the
limit is set once; the check calls it, and `tests/gates.sh` (in the test run, under a second)
calls the same procedure with numbers just past the limit on each side (must fail) and just
inside (must pass; 1e-3 of the tolerance away), with no simulation or deck run: a script
sourced with `::gates_only` set stops after its procedures (`tests/gates.tcl`), a Python
check is imported (`tests/gates.py`). The cases sit at the limits stated here, so a limit
moved in a script fails them. Gates (script: procedure, limit):
`char/resim.tcl`: `resim::cmpkind`, `resim::leakcmp` (`resim::tol`: delay 5 %, transition,
input cap, energy, leakage 10 %, leakage below 0.01 pW on both sides not compared);
`char/seqresim.tcl`: `seqresim::margin`, `seqresim::judge` (max(25 ps, 10 %));
`picker/verify.tcl`: `verify::judge` (band `verify::BAND` 5 %, T_max x (1 + band), A_max,
Cin `pick::CINTOL` 10 %); `flow/clkbal.tcl`: `clkbal::balance`, `clkbal::ok` (the cell's
`.clk`, 5 %); `char/family.tcl`: `fam::pair_ok` (15 %), `fam::notslower`, `fam::cin_ok`
(10 fF), `fam::notincreasing`, `fam::stage_ok` (10 %), `fam::energy_ok` (half),
`fam::hold_ok` (250-350 ps, 500-700 ps); `char/codemap.tcl`: `cm::codeerr` (5 %),
`cm::codesep` (12 %), `cm::glitch_ok` (10 % VDD); `study/study.tcl`: `study::equal` (2 %),
`study::raised` (planted stage, peak IDD x 1.05); `char/lscheck.tcl`: `ls::level_ok`
(10 %/90 % of the rail), `ls::current_ok` (1 uA, 5 uA with VDD unpowered);
`flow/simcheck.tcl`: `simcheck::level` and `flow/seqcheck.tcl`: `seqcheck::step_ok`
(10 %/90 % VDD); `flow/seqwalk.tcl`: `seqwalk::level`
(20 %/80 % VDD); `char/stacheck.tcl`: `stacheck::cmp` (10 %); `char/lefsrc.tcl`:
`lefsrc::site_errs`, `lefsrc::macro_errs` (template numbers within 1e-6 um, symmetry,
class); `bicmos/circuit.tcl`: `bicmos::exceeds` (used by `bicmos/npn.tcl`);
`flow/drc.py`: `clean` (`MAX_MARKERS` 0), `run_problems` (every deck completed, `REQUIRED`
thick-oxide rules evaluated); `flow/drcbatch.py`: `owners` (a marker belongs to the frame it
overlaps or touches; 1 dbu off every frame fails every cell); `flow/kitxor.py`: `copied`
(`THRESHOLD` 0.85); `flow/thickox.py`: `oxide`, `stale`, `passes` (`MAX_THIN` 0 thin
devices beyond the exceptions); `char/lefcheck.py`: `pin_error`, `obs_diff`, `rail_errors`
(exact to 1 dbu); `tests/stamps.sh` (stamp present and not "not remade"). Each case line
carries `[limit <fault>]` when spec/brief.tsv has a fault for that check; the last line is
the `gate_just_past_limit` fault. Not here: the decap/fill DC gate, the LVS verdicts, the
generator compare and the kit check (their own boundary fixtures).

## Traps we met

- ngspice ignores `OMP_NUM_THREADS`; `flow/spice.tcl` appends `set num_threads=1` to the
  kit's `.spiceinit` copy. Without it two runs on a 2-core machine took 3 min instead of 1 s.
- The kit's LVS runner and netgen exit 0 on a mismatch: every check reads its report.
