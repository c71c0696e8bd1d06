# Chain picker: fit and proof

Generated into build/docs/picker.md by make (picker/report.tcl) from the committed fits and the
verification runs, and compared with this committed copy by `make test` (tests/reports.sh);
`make docs/picker.md` copies it here; do not edit. Procedure: ../shared/refs/000_ace8f31f0d59a62c.txt,
eqs. (1), (4), (10), (11), guideline 4 steps e-i and guideline 5 steps b-c.

## Fit (picker/fit.tcl, extracted dotaper_inv_hv_1, uniform fan-out chains f = 1, 2, 3, 4, 5, 6, 8)

| corner | tau = alpha*Cin (ps) | g | Cu (fF) | rms residual | max residual |
|---|---|---|---|---|---|
| typ | 33.09 | 0.646 | 7.676 | 0.006% | 0.013% |
| slow | 48.86 | 0.669 | 7.347 | 0.009% | 0.023% |

Eq. (1) constants of our layout (picker/fit_<corner>.tcl, as the picker uses them): lambda = L = 0.45 um,
W1 = 1.1 um per finger, beta_m = Wp/Wn = 1.909, a = 0.7556 (S/D length / lambda: contact enclosure + contact + contact-to-gate).

## How the tool reads eq. (11)

Taken literally with the N of step 5b, f = T_D/(alpha N) - g (alpha*Cin in our units) is
at least (CL/Cin)^(1/N): it would make every stage larger than the taper that reaches
CL, i.e. more area, not less. The tool reads (11) as the delay balance
T_max = N alpha Cin (g + e), where e is the mean stage effort, and lets the first N-1
stages taper at f while the last stage drives CL with effort CL/(Cin f^(N-1)); it takes
the smallest f whose chain meets T_max (bisection). Step 5b's N is the first that can
meet T_max; with the relaxed taper a larger N (up to N_o) can give less eq. (1) area,
so the tool evaluates N = N_5b..N_o and keeps the least area, saying so in its rule.
`tests/picker_minarea.tcl` checks by brute force over N and taper that no chain
meeting T_max has less eq. (1) area. Step 4i is read the same way: the first N-1
stages taper at the f that makes eq. (1) equal A_max, the last stage drives CL.

## Predicting the realised chain

The procedure decides with eq. (4) and the fitted alpha, g. Stage sizes are then
rounded to whole fingers, and the last stage usually has a different fan-out from the
others; eq. (4) with one f lumps a stage's own fan-out and its input slew (the previous
stage's fan-out) into one term, and the first run of the proof, which predicted with eq. (4),
missed such chains by far more than the band. The predicted delay of the realised chain is therefore
the sum of stage delays read from a table fitted by the same script (own fan-out
1..32 x driver fan-out 1..8, gate load for inner stages, capacitor load for the
last), linear interpolation, extrapolated linearly past fan-out 32.

Error band stated before the acceptance cases: **5 %** (verify::BAND, the band `verify` checks; largest fit
residual of the table above 0.023 %; the proof below gives the errors of this run).

## The paper's example (CL/Cin = 1000)

The paper states N_o = 5 for CL/Cin = 1000. Minimising eq. (4), N (g + 1000^(1/N)):

| g | N_o | f_o |
|---|---|---|
| 0.5 | 6 | 3.162 |
| 0.646 (ours, typ) | 6 | 3.162 |
| 0.669 (ours, slow) | 6 | 3.162 |
| 0.8 | 6 | 3.162 |
| 1.0 | 5 | 3.981 |
| 1.5 | 5 | 3.981 |
| 2.0 | 5 | 3.981 |
| 2.5 | 5 | 3.981 |
| 3.0 | 4 | 5.623 |

The paper's N_o = 5 needs 0.93 < g < 2.59 (its bipolar-era inverters had relatively large
self-loading). Our fitted g (0.646 typ, 0.669 slow) gives N_o = 6, f = 3.16 (typ) and N_o = 6, f = 3.16 (slow) (`./dotaper pick --cin 8.1f --cl 8.1p`).

## Realising the chain and keeping the limits

The paper's answer (N, f) is continuous. `pick` reports it first, as the paper's
procedure gives it (rule, N, taper, eq. (4) delay, eq. (1) area) and rounded to whole
fingers with the stage model's delay, marked when the rounded chain breaks the limit.
It then realises the chain it returns:

- **First stage honours Cin.** n whole fingers when within 3 %, else n whole fingers and
  one or two fingers drawn narrower by the generator (layout/gen.tcl `draw_inv` with the
  active edges moved, width on a 0.01 um grid, Wn >= 0.40 um so the contacts fit), the
  width chosen so that the input capacitance is closest to Cin. A narrow finger's input
  capacitance is C(Wn) = Cuin (rho + (1 - rho) Wn / W1), fitted by picker/fitcin.tcl on two laid-out
  chains (committed as picker/cin_<corner>.tcl; rho is the part, mostly poly over the
  field, that does not shrink with the width). No drawable stage within 10 %: exit 2.
  Such a first stage drives as s0 = n + j Wn / W1 fingers but carries k = C_in / (s0 Cuin) > 1
  times that share of fixed capacitance: the predicted delay gives its pre-driver k times the
  load and adds (k - 1) tau g to its own intrinsic delay (its drain parasitic taken to have the
  gate's fixed share). Without this the slow-corner cases with two narrow fingers (r10_min,
  r1000_min) were predicted fast by just more than the band in an earlier run of the proof.
- **Later stages in whole fingers**, searched with the stage-delay model (below) and
  eq. (1) per finger (area = lambda W1 (beta_m + 1)(1 + 2a) x total fingers):
  under T_max the least-area chain whose predicted delay is <= T_max; under A_max the
  fastest chain whose area is <= A_max; without a limit the fastest chain. The search
  starts from rounded geometric chains of every N up to N_o + 1 (inner taper scanned), then
  descends: shrink a stage, or shrink one and grow another by less (T_max); grow,
  shrink or move fingers between stages (A_max, minimum delay). No chain meeting the
  limit: exit 2 with the fastest (or smallest) realisable chain in the message.
- `tests/picker_exhaustive.tcl` compares the result with an exhaustive search (every chain
  of 1-3 stages with later stages up to CL/Cu fingers, every non-decreasing 4-stage chain)
  on small cases, both modes; `tests/picker_limits.tcl` checks that realised picks keep
  T_max, A_max and Cin on a grid at both corners.
- `verify` checks the extracted delay against the band and against the limit
  (extracted <= T_max x (1 + band)), the eq. (1) area of the laid-out fingers against A_max,
  and the extracted Cin within 10 % of the request, and says which one failed.
- The simulation deck uses a netlist where Magic merges parallel devices of equal width
  (`ext2spice merge conservative`, picker/verify.tcl, flow/extract.tcl MERGE=1): same nets and
  coupling capacitors, thousands of instances become a dozen (verify times: README).

## Finding: the paper's answer against the realised optimum

Stage model (the delay `verify` checks), typ, the paper's chain rounded to whole
fingers after the first stage against the chain the tool returns. Under T_max: area
(eq. 1) and whether the rounded paper chain breaks T_max. Under A_max: delay and whether
it breaks A_max. Grid: Cin 5 / 8 / 12 / 20 / 33 fF x CL/Cin 10 / 60 / 400 / 3000;
T_max = 1.05 / 1.2 / 1.5 x the fastest realised chain; A_max = 0.5 / 1.0 / 2.0 x the area of the
minimum-delay realised chain.

| limit | picks | paper's rounded chain breaks the limit | realised better than the paper's rounded chain: mean | median | largest |
|---|---|---|---|---|---|
| T_max (area saved) | 60 | 4 | 12.5% | 14.4% | 66.7% |
| A_max (delay saved) | 60 | 2 | 2.3% | 0.6% | 30.9% |

Where the difference comes from, on the same grid (T_max picks where step 5b/5c gave an
answer): eq. (4) with the fitted tau, g puts the paper's own chain at T_max, while the
stage model predicts that chain (rounded) -2.6 % to +21.4 % away
(median +5.3 %, eq. (4) minus stage model). Eq. (4) gives each stage the
delay tau (g + f) of a stage inside a uniform chain; in the realised chains the stage
model, which also knows each stage's input slew and that the last stage drives a plain
capacitor, lets the middle stages shrink and the last stage take a larger fan-out (see the table below: r180_tmax_frac at slow, 1.46,5,21 becomes 1.46,4,17 under the same 1.1 ns). Rounding the continuous
5c taper can also land on either side of T_max, and under A_max step 4h can raise N
without checking that step 4i can still meet the cap (issue 12's 3,3 example); both show
in the column of broken limits.

## Proof: picked chains laid out, signed off, extracted and simulated

`./dotaper verify tests/cases/picker/NAME` (picker/verify.tcl): the chain is built from
our inverter cells (x16/x8/x4/x2/x1 per stage, narrow first-stage fingers drawn for the case, tap cells at the template interval),
folded as a designer would (layout/chain_fold.tcl: each stage a column, cut into rows of at most 80 um (verify::FOLD), odd rows
flipped, Metal2 on the pin tracks in each row, Metal3 straps joining a net's rows and the rails); the kit's DRC must be clean, netgen LVS (Magic extraction) must match a
schematic written from the picked stages, and so must the kit's KLayout LVS on the delivered chain GDS (flow/klvs.py, flat); the C-extracted flat netlist (routing included,
parallel devices merged) is simulated with CL at the output and the input driven by a pre-driver (extracted
dotaper_inv_hv_1, m = pre, whole inverters at the chain's first taper) fed by a 100 ps ramp; delay 50 %-50 %, mean of
both edges; Cin is the gate charge through a probe / VDD. PASS needs: prediction within the
band (5 %), extracted delay <= T_max x (1 + band), eq. (1) area <= A_max, extracted Cin within 10 %.

| case | corner | limit | paper's chain (rounded): fingers / predicted / area | realised fingers | area | Cin requested / extracted | predicted | extracted | error |
|---|---|---|---|---|---|---|---|---|---|
| r1000_min | slow | minimum delay | 0.8,3,8,25,80,253 / 1.155 ns / 1.337 kum2 | 0.8,3,9,28,87,257 | 1.391 kum2 | 8.1 fF / 8.243 fF (+1.8%) | 1.154 ns | 1.198 ns | +3.84% |
| r1000_min | typ | minimum delay | 1,3,10,32,100,316 / 744.3 ps / 1.671 kum2 | 1,3,9,28,86,254 | 1.378 kum2 | 8.1 fF / 8.013 fF (-1.1%) | 742.5 ps | 766.2 ps | +3.18% |
| r100_amax | slow | A_max=60 um2 | 2.93,12 / 1.279 ns / 53.98 um2 | 2.93,13 | 57.59 um2 | 24 fF / 24.73 fF (+3.0%) | 1.225 ns | 1.233 ns | +0.72% |
| r100_amax | typ | A_max=60 um2 | 3,13 / 809.4 ps / 57.86 um2 | 3,13 | 57.86 um2 | 24 fF / 24.34 fF (+1.4%) | 809.4 ps | 812.7 ps | +0.40% |
| r10_min | slow | minimum delay | 1.85,6 / 399.1 ps / 28.4 um2 | 1.85,6 | 28.4 um2 | 16 fF / 16.64 fF (+4.0%) | 399.1 ps | 410.2 ps | +2.78% |
| r10_min | typ | minimum delay | 2,6 / 253.6 ps / 28.93 um2 | 2,6 | 28.93 um2 | 16 fF / 15.98 fF (-0.1%) | 253.6 ps | 253.8 ps | +0.08% |
| r180_tmax_frac | slow | T_max=1.1 ns | 1.46,5,21 / 1.01 ns / 99.31 um2 | 1.46,4,17 | 81.23 um2 | 12 fF / 12.34 fF (+2.8%) | 1.095 ns | 1.106 ns | +0.99% |
| r180_tmax_frac | typ | T_max=1.1 ns | 1.39,10 / 1.003 ns / 41.19 um2 | 1.39,9 | 37.57 um2 | 12 fF / 12.34 fF (+2.9%) | 1.055 ns | 1.059 ns | +0.40% |
| r2000_tmax | slow | T_max=2.5 ns | 1.13,9,67 / 2.305 ns / 278.9 um2 | 1.13,8,57 | 239.1 um2 | 10 fF / 10.23 fF (+2.3%) | 2.491 ns | 2.506 ns | +0.61% |
| r2000_tmax | typ | T_max=2.5 ns | 1.07,6,34 / 2.309 ns / 148.5 um2 | 1.07,4,32 | 134.1 um2 | 10 fF / 10.27 fF (+2.7%) | 2.446 ns | 2.446 ns | -0.03% |
| r3000_amax | slow | A_max=300 um2 | 0.8,7,53 / 3.074 ns / 219.9 um2 | 0.8,3,10,69 | 299.4 um2 | 8.1 fF / 8.208 fF (+1.3%) | 2.498 ns | 2.524 ns | +1.02% |
| r3000_amax | typ | A_max=300 um2 | 1,8,69 / 1.734 ns / 282 um2 | 1,3,10,68 | 296.5 um2 | 8.1 fF / 7.983 fF (-1.4%) | 1.652 ns | 1.662 ns | +0.64% |
| r300_tmax | slow | T_max=1.2 ns | 1.85,9,46 / 1.155 ns / 205.6 um2 | 1.85,9,40 | 183.9 um2 | 16 fF / 16.64 fF (+4.0%) | 1.196 ns | 1.22 ns | +1.94% |
| r300_tmax | typ | T_max=1.2 ns | 2,7,23 / 1.001 ns / 115.7 um2 | 2,20 | 79.55 um2 | 16 fF / 15.98 fF (-0.1%) | 1.198 ns | 1.196 ns | -0.16% |
| r5000_tmax | slow | T_max=2 ns | 0.8,3,12,46,179 / 2.012 ns / 870.7 um2 | 0.8,2,7,32,193 | 849 um2 | 8.1 fF / 8.243 fF (+1.8%) | 2 ns | 2.027 ns | +1.37% |
| r5000_tmax | typ | T_max=2 ns | 1,5,24,114 / 1.686 ns / 520.7 um2 | 1,3,11,90 | 379.7 um2 | 8.1 fF / 8.014 fF (-1.1%) | 1.998 ns | 2.008 ns | +0.47% |
| r50_amax_frac | slow | A_max=40 um2 | 2.53,8 / 868.3 ps / 38.07 um2 | 2.53,8 | 38.07 um2 | 20 fF / 20.41 fF (+2.0%) | 868.3 ps | 869 ps | +0.08% |
| r50_amax_frac | typ | A_max=40 um2 | 2.4,8 / 583.6 ps / 37.61 um2 | 2.4,8 | 37.61 um2 | 20 fF / 20.39 fF (+2.0%) | 583.6 ps | 583.4 ps | -0.03% |

First-stage sizes below one or with decimals are drive in fingers (n whole + narrow fingers; see above).
Closest to the band: r1000_min at slow (error +3.84%, realised area 1.391 kum2); the largest realised
chain: r1000_min at slow (1.391 kum2, error +3.84%). Folding the longest chains into rows instead of one
long row did not change their error when folding was introduced, so the error is not the Metal2 length. Extraction is C only (no resistance).
