# Supply-noise study: which chain disturbs the 3.3 V supply least at equal delay

Generated into build/docs/study.md by make (study/study.tcl, study/report.tcl) and compared with this committed
copy by `make test` (tests/reports.sh); `make docs/study.md` copies it here; do not edit.

Case: Cin = 16 fF, CL = 5 pF (to the chain's local VSS), input driven by a pre-driver on an ideal
supply. Every chain below is laid out from our cells, kit-DRC clean, netgen-LVS matched and
C-extracted (routing and the layout's own VDD-VSS capacitance included). The variants are designed by
`make study-design` (study/study.tcl design: every delay it compares is an extracted delay at typ under the
package supply) and committed as study/variants.tcl.

**Reference**: the least-area whole-finger chain meeting 1.15 ns: every
non-decreasing chain of 2 to 4 stages from 2 fingers is predicted with the picker's stage-delay table;
those predicted within its 5 % band of the limit are laid out and extracted in order of row width until
one meets it. Result: **2,24** fingers, 1142.6 ps. Its
delay is the one every variant must match within 2 % (checked by `make test`
on both corners and both supply models).

1. **v1-tapered** (2,4,9,19): one taper for all stages, stage i = 2 f^i fingers (f = 2.12), one stage
   more than v2; f tuned by bisection on the extracted delay.
2. **v2-areacap** (2,4,19): design guideline 4, steps 4e-4i of ../shared/refs/000_ace8f31f0d59a62c.txt
   (`pick --amax`, eqs. 1 and 10) with the area cap tuned on the extracted delay: A_max =
   90.5 um2 (eq. 1 area). Fewer stages than v1, and its last stage drives a larger
   fan-out than the taper of the stages before it.
3. **v3-staggered** (2,4,9,21 + dotaper_buf_hv_4): slew-limited by staggering the last stage: it is split in two halves,
   the second switched through a dotaper_buf_hv_4, so the output current rises in two steps; the one-taper
   chain before it (as v1) re-tuned on the extracted delay, which the stagger slows.
4. **v4-decap** (2,24 + 4 x dotaper_decap_hv_16): the reference chain with 4 decap cells
   (217 fF together at typ) on its local rails, laid out in the same row.

`make test` checks that the four are different chains (stages and stagger; decap cells on the rails
do not make a different chain) and that v2 has fewer stages than v1 (`study.tcl distinct`; the damage
test tests/damage_study.sh makes v2 equal to v1 and must see it fail).

## Supply model

Series R and L in the supply and, separately, in the return, between the ideal source and the chain's
local rails (lumped: no distributed grid, no coupling between the two inductors):

| model | R ohm | L nH | meaning |
|---|---|---|---|
| package | 0.5 | 2 | a bond wire (about 1 nH/mm: 2 mm) and package trace per rail, mixed-signal die |
| grid | 2.0 | 0.02 | a quieter on-chip grid: a few hundred um of wide upper metal to a well-decoupled pad |

Per edge: edge 1 = chain input falling, edge 2 = input rising. The chain's input is driven by a
pre-driver (dotaper_inv_hv_1, max(1, round(first stage / 3)) fingers, on the ideal supply) whose input
is a 0.1 ns ramp through 10 ohm starting at 0.5 ns (edge 1) and at 0.5 ns + 10 ns (edge 2); each edge's
window is the 10 ns from the start of its ramp (ngspice, gear integration, 5 ps largest step).
Delay: mean of the two edges' 50 %-50 % delays from the chain's input to its output. Peak IDD: current out of the ideal
VDD source; Q: charge drawn from it over the edge window; droop / overshoot: local VDD below /
above its nominal; ground bounce: largest |local VSS|; rail collapse: nominal minus the smallest
local VDD - local VSS, the supply the cells themselves see. Each corner is one ngspice session
(the reference, the four variants under both models, and the decap sweep below; gear integration
with trtol=1, so that the package model's ringing peaks are resolved). Independent check (issues 41
and 47, study/indep.tcl, code of its own): every R and L of the session's deck against this table;
every chain row under both models and every decap-sweep row re-simulated apart at both corners
(reltol 1e-4), every figure type within its tolerance of this page (delay 1 % or 0.2 ps, peak
IDD, Q and C 3 % or 0.02, rail voltages 10 % or 2 mV: the package model's ringing peaks move by a few %
with ngspice's time steps); areas against the GDS and LEF, the vs-ref columns against the figures.

## typ (mos_tt, 3.3 V, 25 C)

| chain | supply | stages (fingers) | area um2 | delay ps | vs ref | peak IDD mA e1/e2 | Q pC e1/e2 | droop mV e1/e2 | overshoot mV e1/e2 | gnd bounce mV e1/e2 | rail collapse mV e1/e2 | peak IDD vs ref | droop vs ref |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ref-leastarea | package | 2,24 | 119.8 | 1142.5 | +0.0 % | 1.02 / 11.31 | 0.60 / 17.04 | 35 / 61 | 30 / 42 | 34 / 61 | 27 / 121 | +0.0 % | +0.0 % |
| ref-leastarea | grid | 2,24 | 119.8 | 1136.4 | +0.0 % | 0.99 / 11.14 | 0.62 / 17.05 | 2 / 22 | 2 / 3 | 3 / 22 | 4 / 45 | +0.0 % | +0.0 % |
| v1-tapered | package | 2,4,9,19 | 164.1 | 1158.8 | +1.4 % | 2.75 / 9.73 | 0.63 / 17.16 | 44 / 196 | 83 / 44 | 82 / 196 | 90 / 391 | -14.0 % | +223.2 % |
| v1-tapered | grid | 2,4,9,19 | 164.1 | 1158.2 | +1.9 % | 2.76 / 9.56 | 0.69 / 17.17 | 6 / 19 | 2 / 3 | 6 / 19 | 11 / 38 | -14.2 % | -14.2 % |
| v2-areacap | package | 2,4,19 | 122.0 | 1153.9 | +1.0 % | 9.50 / 1.26 | 17.04 / 0.44 | 106 / 31 | 30 / 42 | 106 / 39 | 211 / 49 | -16.0 % | +74.5 % |
| v2-areacap | grid | 2,4,19 | 122.0 | 1150.5 | +1.2 % | 9.37 / 1.20 | 17.04 / 0.47 | 19 / 2 | 2 / 3 | 19 / 3 | 37 / 5 | -15.9 % | -15.9 % |
| v3-staggered | package | 2,4,9,21 + dotaper_buf_hv_4 | 212.9 | 1152.6 | +0.9 % | 2.63 / 10.63 | 0.85 / 17.38 | 40 / 165 | 49 / 44 | 49 / 164 | 81 / 329 | -6.0 % | +171.6 % |
| v3-staggered | grid | 2,4,9,21 + dotaper_buf_hv_4 | 212.9 | 1150.9 | +1.3 % | 2.61 / 10.40 | 0.90 / 17.40 | 6 / 21 | 2 / 3 | 5 / 21 | 11 / 42 | -6.7 % | -6.6 % |
| v4-decap | package | 2,24 + 4 decap | 266.1 | 1143.0 | +0.0 % | 1.07 / 11.34 | 0.60 / 17.05 | 34 / 66 | 30 / 42 | 35 / 66 | 28 / 132 | +0.3 % | +8.7 % |
| v4-decap | grid | 2,24 + 4 decap | 266.1 | 1136.8 | +0.0 % | 0.99 / 11.14 | 0.62 / 17.05 | 2 / 22 | 3 / 3 | 3 / 22 | 4 / 45 | -0.0 % | -0.0 % |

### Decap sweep, typ, package supply

The reference chain (2,24) with k extracted dotaper_decap_hv_16 cells (m = k) lumped on its local rails:

| decap cells | C pF | decap area um2 | delay ps | droop mV | rail collapse mV | gnd bounce mV | peak IDD mA |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 1142.5 | 61 | 121 | 61 | 11.31 |
| 1 | 0.0541 | 35 | 1142.7 | 61 | 122 | 61 | 11.32 |
| 4 | 0.217 | 142 | 1142.7 | 66 | 132 | 66 | 11.34 |
| 16 | 0.866 | 568 | 1143.1 | 84 | 169 | 84 | 11.33 |
| 64 | 3.46 | 2271 | 1140.1 | 94 | 189 | 94 | 15.20 |
| 256 | 13.9 | 9083 | 1157.2 | 80 | 160 | 80 | 18.83 |
| 1024 | 55.4 | 36333 | 1134.5 | 44 | 89 | 53 | 17.61 |
| 4096 | 222 | 145333 | 1131.9 | 34 | 42 | 41 | 12.25 |
| 16384 | 887 | 581331 | 1131.7 | 34 | 15 | 41 | 6.19 |
- droop: 61 mV without decap; worst 94 mV with 64 cells (3.46 pF), i.e. a small decap makes it worse; it stays below the no-decap value from 1024 cells on (55.4 pF, 36333 um2 of decap cells, 303 x the chain's area; the next smaller swept size, 256 cells, is not below it).
- rail collapse: 121 mV without decap; worst 189 mV with 64 cells (3.46 pF), i.e. a small decap makes it worse; it stays below the no-decap value from 1024 cells on (55.4 pF, 36333 um2 of decap cells, 303 x the chain's area; the next smaller swept size, 256 cells, is not below it).

## slow (mos_ss, 3.0 V, 125 C)

| chain | supply | stages (fingers) | area um2 | delay ps | vs ref | peak IDD mA e1/e2 | Q pC e1/e2 | droop mV e1/e2 | overshoot mV e1/e2 | gnd bounce mV e1/e2 | rail collapse mV e1/e2 | peak IDD vs ref | droop vs ref |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ref-leastarea | package | 2,24 | 119.8 | 1701.6 | +0.0 % | 0.54 / 6.68 | 0.53 / 15.47 | 28 / 27 | 28 / 36 | 29 / 34 | 15 / 54 | +0.0 % | +0.0 % |
| ref-leastarea | grid | 2,24 | 119.8 | 1698.4 | +0.0 % | 0.54 / 6.61 | 0.53 / 15.47 | 1 / 13 | 2 / 2 | 2 / 13 | 2 / 26 | +0.0 % | +0.0 % |
| v1-tapered | package | 2,4,9,19 | 164.1 | 1728.3 | +1.6 % | 1.67 / 5.73 | 0.59 / 15.58 | 28 / 81 | 28 / 37 | 29 / 81 | 47 / 162 | -14.2 % | +187.2 % |
| v1-tapered | grid | 2,4,9,19 | 164.1 | 1728.8 | +1.8 % | 1.62 / 5.66 | 0.61 / 15.58 | 3 / 11 | 2 / 2 | 3 / 11 | 7 / 23 | -14.3 % | -14.3 % |
| v2-areacap | package | 2,4,19 | 122.0 | 1720.7 | +1.1 % | 5.60 / 0.73 | 15.47 / 0.41 | 47 / 24 | 28 / 36 | 47 / 33 | 94 / 24 | -16.1 % | +67.6 % |
| v2-areacap | grid | 2,4,19 | 122.0 | 1719.2 | +1.2 % | 5.55 / 0.71 | 15.47 / 0.42 | 11 / 2 | 2 / 2 | 11 / 2 | 22 / 3 | -16.0 % | -16.0 % |
| v3-staggered | package | 2,4,9,21 + dotaper_buf_hv_4 | 212.9 | 1715.8 | +0.8 % | 1.59 / 6.25 | 0.78 / 15.77 | 28 / 77 | 28 / 37 | 29 / 77 | 44 / 155 | -6.5 % | +175.0 % |
| v3-staggered | grid | 2,4,9,21 + dotaper_buf_hv_4 | 212.9 | 1715.8 | +1.0 % | 1.53 / 6.16 | 0.79 / 15.78 | 3 / 12 | 2 / 2 | 3 / 12 | 6 / 25 | -6.8 % | -6.8 % |
| v4-decap | package | 2,24 + 4 decap | 266.1 | 1702.2 | +0.0 % | 0.56 / 6.69 | 0.53 / 15.47 | 28 / 29 | 28 / 35 | 29 / 35 | 17 / 58 | +0.1 % | +3.7 % |
| v4-decap | grid | 2,24 + 4 decap | 266.1 | 1698.9 | +0.0 % | 0.54 / 6.61 | 0.53 / 15.47 | 1 / 13 | 2 / 2 | 2 / 13 | 2 / 26 | -0.0 % | -0.0 % |

### Decap sweep, slow, package supply

The reference chain (2,24) with k extracted dotaper_decap_hv_16 cells (m = k) lumped on its local rails:

| decap cells | C pF | decap area um2 | delay ps | droop mV | rail collapse mV | gnd bounce mV | peak IDD mA |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 1701.6 | 28 | 54 | 34 | 6.68 |
| 1 | 0.0521 | 35 | 1701.6 | 28 | 54 | 34 | 6.68 |
| 4 | 0.208 | 142 | 1701.7 | 29 | 58 | 35 | 6.69 |
| 16 | 0.834 | 568 | 1702.2 | 37 | 73 | 37 | 6.74 |
| 64 | 3.33 | 2271 | 1706.5 | 41 | 83 | 41 | 7.88 |
| 256 | 13.3 | 9083 | 1711.6 | 41 | 83 | 41 | 10.60 |
| 1024 | 53.4 | 36333 | 1701.5 | 29 | 53 | 35 | 11.13 |
| 4096 | 213 | 145333 | 1694.3 | 29 | 28 | 35 | 9.17 |
| 16384 | 854 | 581331 | 1693.8 | 29 | 12 | 35 | 5.30 |
- droop: 28 mV without decap; worst 41 mV with 256 cells (13.3 pF), i.e. a small decap makes it worse; no swept size (up to 16384 cells) brings it below the no-decap value.
- rail collapse: 54 mV without decap; worst 83 mV with 256 cells (13.3 pF), i.e. a small decap makes it worse; it stays below the no-decap value from 1024 cells on (53.4 pF, 36333 um2 of decap cells, 303 x the chain's area; the next smaller swept size, 256 cells, is not below it).

## Reading (typ)

- package supply: peak IDD lowest to highest: v2-areacap 9.50 mA, v1-tapered 9.73 mA, v3-staggered 10.63 mA, ref-leastarea 11.31 mA, v4-decap 11.34 mA.
  Droop: ref-leastarea 61 mV, v4-decap 66 mV, v2-areacap 106 mV, v3-staggered 165 mV, v1-tapered 196 mV.
  Rail collapse: ref-leastarea 121 mV, v4-decap 132 mV, v2-areacap 211 mV, v3-staggered 329 mV, v1-tapered 391 mV.
- grid supply: peak IDD lowest to highest: v2-areacap 9.37 mA, v1-tapered 9.56 mA, v3-staggered 10.40 mA, v4-decap 11.14 mA, ref-leastarea 11.14 mA.
  Droop: v2-areacap 19 mV, v1-tapered 19 mV, v3-staggered 21 mV, v4-decap 22 mV, ref-leastarea 22 mV.
  Rail collapse: v2-areacap 37 mV, v1-tapered 38 mV, v3-staggered 42 mV, v4-decap 45 mV, ref-leastarea 45 mV.
- Under the package supply the lowest peak current (v2-areacap) does not give the lowest droop (ref-leastarea):
  over 2 nH the droop follows L di/dt more than the peak current. This is consistent with the chains
  whose last stage is driven by a slow edge (the two-stage chains: 2 fingers drive the whole last
  stage) drawing their current more slowly; we did not measure di/dt itself.
- Plot of IDD(t) and local VDD(t) of the four variants at typ, package supply, on the edge that
  charges CL: build/study/idd_vdd_typ.png (`make build/study/idd_vdd_typ.png`).
- Peak current follows the size of the final stage: the planted check of `make test` doubles the
  reference's final stage and must see the peak IDD rise.
- Decap cells sit between the local VDD and VSS: they can only hold the difference of the two rails
  (rail collapse), not each rail against the ideal ground. The sweep lines above state what they do
  here: with v4's 4 cells (typ) the droop is 66 mV and the rail collapse 132 mV, against 61 and 121 mV without decap (worse: droop and rail collapse);
  the size from which decap helps is given there with its area against the chain's. We have not isolated why a small
  decap hurts; a resonance of the rail capacitance with the 2 nH bond wires, rung harder by the added
  capacitance, is the likely cause. Decoupling that matters for a 5 pF load behind a bond wire is
  nF-scale (MIM or off-chip), not standard cells. On the quiet grid model decap changes nothing
  measurable.
