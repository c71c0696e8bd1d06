# indep/: the independent Liberty bench (issue 23)

An ngspice harness that checks every Liberty entry type of every cell at every corner against
simulation of the extracted netlists (`build/cells/<cell>/pex.spice`). It shares nothing with
`char/` (no file of char/ is sourced or run): its own deck writer, stimulus, thresholds,
measurements and interpolation. It reads only `tech/template.tcl` (corners), the Liberty (parsed by
`flow/libread.tcl`, syntax only), the cells' `.tt`, `.seq`, `.when` files and the kit models.

    tclsh indep/indep.tcl sim CELL CORNER OUTDIR [LIBERTY]   -> OUTDIR/CELL.CORNER.meas
    tclsh indep/indep.tcl check LIBERTY CELL CORNER MEASFILE  -> one line per comparison
    make indep                      build/indep/<corner>/<cell>.meas for every cell and corner
    bash tests/indep.sh             every check, summary per entry type, figure, docs page, CPU time
    bash tests/damage_indep.sh      six damages planted in Liberty copies must be caught
    tclsh tests/indep_gates.tcl     boundary cases of every comparison

Cache (issue 40, `indep/cache.tcl`, `make indep-update`): the measurements of every cell at every
corner are committed in `indep/cache/<corner>.meas.gz`, keyed by the sha256 of the cell's netlist,
the Liberty the sample points come from, the simulation scripts and the cell's .tt/.seq/.when; make
takes a measurement from there when its key matches and simulates otherwise. CI re-simulates the
cells of INDEP_REPRO (indep/indep.mk) and compares every measurement line with the cache
(`indep/repro.sh`); `build/indep/cache_<corner>.ok` fails while an entry is stale.

`sim` and `check` are separate steps: `check` judges any Liberty (a damaged copy, a rebuilt one)
against the stored measurements without simulating. The constraint and pulse-width offsets are
centred on the Liberty value at `sim` time (the .meas target depends on the Liberty, so a changed
Liberty is simulated again by `make indep`). After a Liberty change, `make indep indep-update`
(simulates and recommits the measurements), `bash tests/indep.sh`, then
`cp build/docs/indep.md docs/indep.md` refreshes the committed page.

## Files

- `lib.tcl`: Liberty access, our own bilinear interpolation (`ind::bilin`: linear in each index,
  end segments extrapolated), the sample points, the boolean function evaluator, `.tt`/`.seq` readers.
- `deck.tcl`: PWL stimulus (ideal linear ramps whose 20-80 % time is the slew; overlapping ramps of
  a short pulse become a triangle keeping the 50 % crossings), instance lines, the ngspice runner
  (own `.spiceinit` with `set num_threads=1`, `OMP_NUM_THREADS=1`; CPU = user+sys of the process).
- `sim.tcl`: the combinational and level-shifter decks, result collection, `ind::sim`.
- `seqsim.tcl`: the sequential cells (ff, latch, icg per `.seq`), constraints, pulse widths.
- `check.tcl`: the tolerances (stated once, `ind::tol`), the comparison procedures `ind::cmp_*`
  (plain numbers in, `{pass err tol}` out), `ind::check`.
- `report.tcl`: the verdict summary and the docs page `build/docs/indep.md` (deterministic, no times).
- `indep.mk`: `build/indep/<corner>/<cell>.meas` per cell and corner (depends on the pex netlist,
  the Liberty the sample points come from, the simulation scripts (not check.tcl or report.tcl,
  which tests/indep.sh runs every time), the cell's `.tt/.seq/.when`).

## One ngspice run per cell and corner

Each measurement is an independent copy of the cell with its own VDD (and VDDL) source, its own
input sources and loads. One ngspice process per cell and corner runs several circuits in turn
(`.control`: `op` of the DC circuit, then `source subN.cir` + `tran` for each transient circuit):
copies whose edges coincide share a circuit (an arc's point with all its sensitising vectors; the
input-capacitance copies and their references); copies whose edges sweep (constraint offsets, pulse
widths) get a circuit each, because in one circuit every copy is stepped at every other copy's edges.
Transients: `reltol 1e-4` (`trtol 1` for the combinational arcs: it resolves the supply charge of
an edge well enough for energies near zero), largest step 100 ps (edges refined by ngspice's error
control); each circuit ends when its copies have settled (Liberty delay + 3 x transition, x 1.3 to
1.5); DC: `abstol 1e-15` A, `itl1 1000`. A sequential arc's measured edge comes after the edges that
set its state (ff capture, latch closing, the clock gate's CLK rise) plus 1.5 x the slowest settling
of the cell's arcs at that load and half the measured ramp (issue 48: the clock gate's CLK fall came
while GCLK was still rising at slow), and the check calls an output more than 1 % of its supply off
its rail at the start of a measured edge a bench error (`ind::unsettled`), never a Liberty error. A hard failure of ngspice (time step too small, singular
matrix, no convergence; not a gmin stepping that source stepping then completes) is a FAIL.

CPU (user+sys of all ngspice runs, every cell at every corner, measured 2026-12-17 on this
machine under load): about 24 CPU-minutes before issue 39, 29.5 with its sampling of every row (31.0 with issue 48's later measured edges),
column and interval (one circuit per point), over the 10-minute target: the five sequential cells took
about 60 % before it (some 80 circuits per cell and corner: every constraint offset and pulse width is a
circuit of its own, about 0.7 s each), the combinational cells the rest (about 0.1-0.25 s of
set-up per circuit). `build/indep/times.md` holds the figure of the last run.

## What is measured and how it is compared

Thresholds: delays 50 %-50 % of the input and output swings, transitions 20-80 %, input slews the
20-80 % time of an ideal ramp. Sample points (`ind::points`, issue 39): the arcs of a cell share
out grid points so that together they sample every slew row and every load column of the table
(point j on row j and column (m j + 2) mod n, j = arc number, arc number + number of arcs, ...,
at least one per arc), and off-grid points (40 % into a slew interval, 60 % into a load interval)
so that together they sample every slew and every load interval; an inverter's one arc gets 7 grid
and 6 off-grid points, a cell with 7 arcs one of each per arc. Input-pin energy tables likewise
over the cell's pin groups (`ind::points1`: every slew row, every interval at its middle). The
Liberty value is interpolated bilinearly by `ind::bilin`. tests/indep_gates.tcl checks the
coverage for 1 to 12 arcs and 7x7, 10x7 and 7x9 tables.

| entry | bench | tolerance |
|---|---|---|
| cell_rise/fall | worst over every sensitising side-input vector (from the .tt; an arc's `when` restricts them) | 5 % |
| rise/fall_transition | worst over the vectors | 10 % |
| rise/fall_power (arc) | mean over the vectors of the VDD energy from the input edge to the next edge, less C·VDD² of the load on a rising output (the definition in char/'s header and the Liberty comment); a sequential cell's falling output, whose other output rises on the same edge: the Liberty side is the sum of both outputs' arcs (the other's rise_power at this bench's 1 fF load) and the bench side less that output's C·V² (the Liberty puts an edge's energy on the rising output's arc) | 10 %, or 1 % of C·V² of the point's load when that is larger (`ind::energy_floor`: falling-output internal energies are a few fJ and cross zero between grid points, where a relative tolerance alone compares numerical noise, 0.2 against 0.4 fJ; a doubled material energy still fails, tests/indep_gates.tcl) |
| input pin internal_power | mean over the vectors under which the pin toggles no output (and its `when`), VDD energy per edge; one slew per pin (grid or off-grid) | 10 % |
| input pin internal_power (sequential) | the state set with Q = d0 (d0 = 0 and 1, those satisfying the group's `when`), the pin rises and falls with no output moving (checked: an output moving by more than 10 % of VDD voids the point): ff clock or data (clock low) with D = Q, latch gate with D = Q or data with the gate closed, icg clock or enable with the enable/clock low; mean of the VDD energy per edge. Clear/preset pins are not measured (a group on them is reported as not measured) | 10 % |
| rise/fall_capacitance, capacitance | driver equivalence: the pin driven through 10 kΩ (2 kΩ for a level shifter: lsup's A stalls above some 6 kΩ) from an ideal 10 ps edge; the plain capacitor, driven the same way, that gives the same 50 % crossing time at the pin (linear between references 0.5 fF ... 512 fF); other inputs at the first sensitising vector, the arc's output loaded with a table load. `capacitance` against the mean of both edges | 5 % |
| leakage_power (when), cell_leakage_power | DC operating point of every input vector (combinational) or of each when-state (sequential: pins not named inactive): VDD current x VDD (+ VDDL current x VDDL for level shifters); a when-state against the mean of the vectors it covers, cell_leakage_power against the mean of all | 20 %; both below 0.01 pW (the DC resolution) agree |
| timing_sense | from the observed output edge of each input edge over both points and all vectors: all same direction positive_unate, all opposite negative_unate, both non_unate | exact |
| function | combinational: the DC level of every input vector (above 90 % of the output supply = 1, below 10 % = 0, else X) against the Liberty function; sequential: after every captured edge the output holds what the Liberty's ff/latch group (next_state / data_in) and the pin function say | exact |
| max_capacitance | within the load index of the pin's own tables (no simulation) | in [min, max] |
| max_transition | the pin's tables' transition at (largest input max_transition, max_capacitance) at most the pin's max_transition (or the library default) | at most |
| setup/hold/recovery/removal | at two slew pairs (both smallest, both largest index values), see below | max(25 ps, 10 %) |
| min_pulse_width (high/low) | at the smallest table slew; `min_pulse_width_slow`: at the largest constraint slew | max(25 ps, 10 %) |
| related_power_pin (level shifters) | Y: the supply its high level equals; A: the supplies whose rails drive A correctly (Y switches, static current below 100 x the larger leakage state, input threshold within 20-80 % of that supply). lsup's A is driven correctly from both VDDL and VDD, so a swap of A alone is not decidable electrically; Y's is | exact |
| related_ground_pin (level shifters) | VSS when Y's low level is within 10 % of VDDL of 0 V | exact |

Errors are `(lib - bench)/|bench|`, constraints and pulse widths `lib - bench` in ns.

### Constraint criterion (our own)

Every copy first sets its state (ff: clear until 0.5 ns, a clock pulse at 1-2 ns capturing d0;
latch: gate open until 1 ns; icg: clock low), then the related edge comes at TC = 5 ns and the
constrained pin moves at TC - x (setup, recovery) or TC + x (hold, removal). At offset x a case
passes when

- delay kind (ff setup, recovery and hold; latch setup; icg setup of an enable rising, hold of an
  enable falling): the output reaches the value it must take, and its delay from the related edge
  (latch setup: from the D edge) is at most 10 % above the same case with x = 2 ns (reference);
- rail kind (removal; latch hold; icg setup of an enable falling, hold of an enable rising): the
  output stays within 10 % of VDD of its rail from the related edge to the end.

Offsets L + {-1, 0, +1} x tol around the Liberty value L (tol = max(25 ps, 10 % of L)); the bench
value is where the margin (delay/ref - 1.1, or excursion/VDD - 0.1) crosses zero between the last
failing and the first passing offset (linear), or a bound when all pass or all fail (then the
Liberty is more than tol away and the comparison fails). Pulse widths: the same on the 50 %-50 %
width; a capturing pulse (ff clock high or low, latch gate high) by the delay criterion from its
capturing edge (reference: a 2 ns pulse), a clear/preset pulse by the output ending at the value
it sets.

## Verdicts (tests/indep.sh)

Every out-of-tolerance entry is a FAIL naming (tests/indep.sh: in its entry type and corner's line) the entry type, cell, corner and point, except the
entry types the next issue fixes (`ind::noted`: rise/fall_capacitance, capacitance,
max_capacitance, max_transition, min_pulse_width_slow, leakage_power, cell_leakage_power): those
print as NOTE lines and their count is the figure `liberty.indep_out_of_tolerance_count`.
The same holds for the open classes of issue 23 (`ind::open` in check.tcl: entry types, a glob on
"cell where" and the reason of each): faults this bench found that are not fixed yet (the asynchronous
arcs' output loading, RESET_B removal and pulse width; each class holds only pessimistic errors
within the range its fault spans, so a table doubled there still fails), and for the entries
listed one by one in `indep/known.tsv` (issue 39: entry type, corner, cell, place, the error
measured when listed; an entry is noted only within `ind::known_band` = 0.02 of that error, and a
listed entry that is no longer out of tolerance fails the line "indep known entries", so the list
stays exact). The two classes that excused an off-grid slew interval of every cell (1.3-2.4 ns
delays, 0.15-0.35 ns falling energies) are gone. Everything noted stays in the unmet list through
the figure; every other entry of those types still fails, and a class or listed entry goes when its
fix lands (docs/indep.md lists each with its count).
The docs page `build/docs/indep.md` lists per entry type and corner the number compared, the
number out of tolerance, the worst error and where; it is compared with the committed
`docs/indep.md`. The CPU time of all ngspice runs goes to `build/indep/times.md` (not the page).
