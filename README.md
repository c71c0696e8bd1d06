# Dotaper

A 3.3 V thick-oxide (sg13_hv_nmos / sg13_hv_pmos) standard-cell row library and
buffer-chain study for IHP SG13G2. Every cell is a Magic layout drawn on one row
template (`tech/template.tcl`, explained in `docs/template.md`: 0.48 um site,
11 tracks = 4.62 um, Metal1 rails, DigiBnd), with a hand-written schematic, and is
signed off with the kit's own decks.

## Two commands

    make          # main job: build every cell and its views (GDS, LEF, netlists, reports)
    make test     # run every check; ends with "N passed, N failed"

Both need only the EDA tools of the machine (magic, netgen, klayout via
`$PYTHON_EXE`, ngspice, tclsh) and `PDK_ROOT` pointing at the kit. Nothing is installed.

## Chain picker

    ./dotaper pick --cin 16f --cl 5p [--tmax 1.5n | --amax 300u] [--corner typ|slow] [--json]
    ./dotaper verify tests/cases/picker/r300_tmax [--corner slow]

`pick` applies the Elrabaa-Elmasry procedure (../shared/refs/000_ace8f31f0d59a62c.txt,
eqs. 1, 4, 10, 11) with tau = alpha*Cin, g and the unit input capacitance fitted by
`picker/fit.tcl` on the extracted dotaper_inv_hv_1 (committed as `picker/fit_<corner>.tcl`;
the test checks they regenerate identically). `--amax` is an eq. (1) area; the suffix
`u` means um2. `verify` lays the chain out from our cells (layout/chain.tcl: one row,
taps at the interval, Metal2 routing), runs the kit's DRC and netgen LVS on it, extracts
it with Magic and simulates it at the chosen corner; it fails outside the 5 % band. Fit, reading of eq. (11), the paper's example
and the proof table: `docs/picker.md`. Bad input exits 2 with one line on stderr.

## Supply-noise study

`make docs/study.md` regenerates the study (study/study.tcl): four chain variants for
Cin 16 fF / CL 5 pF at equal extracted delay (within 2 %), each laid out, DRC/LVS clean and
extracted, simulated in one ngspice session per corner (typ, slow) behind a series R-L supply
and return (package: 0.5 ohm / 2 nH; on-chip grid: 2 ohm / 20 pH). Peak IDD, charge per edge,
VDD droop and overshoot, ground bounce and area per variant and edge; the plot of IDD(t) and
local VDD(t) is build/study/idd_vdd_typ.png. The variants are designed by `make study-design`
(about 5 min: bisection on extracted delay) and committed as study/variants.tcl.

## What a cell goes through (Makefile, `flow/`)

1. GDS from the committed `.mag` (`flow/gds.tcl`), DigiBnd, ThickGateOx and pSD
   normalised to the row template (`flow/gds_post.py`).
2. The kit's KLayout DRC (`run_drc.py --no_density`, extra rules on), the cell framed
   by tap cells; the result is read from the report database (`flow/drc.py`).
3. Magic extraction: LVS netlist and C-parasitic netlist (`flow/extract.tcl`).
4. netgen LVS against the hand-written `cells/<cell>/<cell>.cdl` with the kit setup;
   the report is parsed, property errors fail (`flow/lvs.tcl`).
5. Post-extraction ngspice at typ (mos_tt, 3.3 V, 25 C) and slow (mos_ss, 3.0 V,
   125 C): logic cells against their truth table `cells/<cell>/<cell>.tt`
   (`flow/simcheck.tcl`); fill, decap and tap get DC checks (`flow/dccheck.tcl`).
6. LEF from Magic (`lef write -pinonly`), merged with our SITE into
   `lib/dotaper_hv.lef` (committed; the test compares it with the regenerated one).

Library-level checks: an abutment array of every cell beside every other cell in
flipped and unflipped rows with taps at the 36 um interval (kit DRC), and a KLayout
XOR showing that no cell equals a kit cell. `tests/damage.sh` breaks copies of real
cells (Metal1 spacing cut, poly contact removed, schematic width changed, tap tie
removed, mux A0/A1 pins swapped in the layout, a buffer's inner node cut) and passes
only if the matching check fails naming the cell; `tests/char.sh` adds a Liberty delay
halved and a LEF pin moved off its shape.

## Views for users (`char/`, `verilog/`, `lib/`)

Liberty at typ (mos_tt, 3.3 V, 25 C), slow (mos_ss, 3.0 V, 125 C) and fast (mos_ff,
3.6 V, -40 C): `lib/dotaper_hv_{typ_3p30V_25C,slow_3p00V_125C,fast_3p60V_m40C}.lib`,
7x7 NLDM with internal power, leakage per state, pg_pins, from our own ngspice runs
on the extracted netlists (`char/bench.tcl`, `char/liberty.tcl`). Verilog with specify
blocks `lib/dotaper_hv.v`, merged CDL `lib/dotaper_hv.cdl`, merged LEF
`lib/dotaper_hv.lef`, one datasheet per cell in `docs/datasheets/` (layout picture of each
cell: build/cells/<cell>/cell.png, `make pngs`), and the comparison
with the kit's 1.2 V cells in `docs/benchmarks.md`. After a layout change:
`make lib-update char-update datasheets docs/benchmarks.md`.

## Cells

See `docs/cells.md` (generated) for sizes and the post-extraction FO4 delay of
`dotaper_inv_hv_1`, `docs/benchmarks.md` for area, Cin, delay and energy against the kit.
Currently 44 cells: inv_hv x1/x2/x3/x4/x6/x8/x12/x16, buf_hv x1/x2/x4/x8/x16,
dly_hv 1-4 stages, dlygate_hv, mux2_hv, tiehi_hv, tielo_hv, tap_hv, fill_hv 1/2/4 sites,
decap_hv 9 and 16 sites; logic (issue 14): nand2_hv x1/x2, nor2_hv x1/x2, and2, or2, nand3,
nor3, a21oi, o21ai, nand2b, nor2b, and3, or3, a22oi, a21o, o21a (all _hv_1). The logic cells
come from one generator procedure, `draw_logic` in layout/gen.tcl: per diffusion island the
gate columns and the net of every n and p diffusion column (an Euler ordering of the
series/parallel stacks); nets on both rows meet on the bus track, one-row nets on Metal1
lanes over the diffusion, gates of one input share a poly bar.

## Synthesis

`make synth` (flow/synth/synth.mk) maps ORFS's gcd with yosys (`abc -liberty` on the typ
Liberty; flip-flops left generic, the library has none yet) and, for comparison, with the
mux2 techmap; both netlists are proven equal to the RTL with our Verilog models (yosys miter
+ `sat -tempinduct`). Result: docs/synth.md.

## Timing (measured)

- `rm -rf build/block; taskset -c 0,1 tests/block.sh` (`make block`: P&R, GDS, kit DRC, LVS, STA, PNG, report; 2 cores): 51 s.
- `rm -rf build/char build/verilog; taskset -c 0,1 make -j2 char` (Liberty for 3 corners, Verilog, CDL; 27 cells, 2 cores): 2 min 50 s (334 s CPU).
- Full CI (`bash .ci/run` = `make test` on a clean clone, `taskset -c 0,1`, 2 cores): 12 to 17 min
  (measured three times on this machine, 17 min 09 s on the last run)
  (386 checks: cells, array, XOR, picker proof on 10 laid-out chains, study, Liberty/Verilog
  checks, block, damage tests).
- One-cell check after editing its layout (`make -j2 build/cells/C/{drc,lvs,sim_typ,sim_slow}.ok
  build/cells/C/cell.lef`, 2 cores): 8 s. `make test` then rebuilds only what depends on
  files that really changed (netlists and LEF are replaced only when their content differs).
- `./dotaper verify`, pick to verified extracted delay: 9 s (2 stages) to 45 s (6 stages, a
  400 um row); the layout is reused for the second corner when the stages are equal.

## Block

`make block` (flow/block/block.mk) places and routes tests/cases/block/dotaper_block.v, a clock delay
and distribution block using every logic cell, with OpenROAD on our SITE (flow/block/pnr.tcl), merges
the GDS with KLayout, and signs it off: kit DRC, Magic extraction + netgen LVS against the routed
netlist, OpenSTA at typ and slow. Results and the picture: docs/block.md, build/block/block.png.

## Layout sources

`cells/<cell>/<cell>.mag` are produced by the generator `layout/gen.tcl`
(`make layouts`) from the template and committed; the flow starts from the `.mag`.

## Traps we met

- ngspice ignores `OMP_NUM_THREADS`; `flow/spice.tcl` appends `set num_threads=1` to the
  kit's `.spiceinit` copy. Without it two runs on a 2-core machine took 3 min instead of 1 s.
- The kit's LVS runner and netgen exit 0 on a mismatch: every check reads its report.
