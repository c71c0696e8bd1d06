# The Dotaper thick-oxide row template

Every number below lives in `tech/template.tcl`; the layout generator (`layout/gen.tcl`),
the flow scripts and the Python helpers (`flow/template.py`) read it from there.
Rule names are those of the kit's KLayout deck (`libs.tech/klayout/tech/drc`,
`sg13g2_maximal.drc` and the FEOL decks); every cell is checked with
`run_drc.py --no_density` with the extra rules on.

## Numbers

| item | value | set by |
|---|---|---|
| SITE `CoreSiteHV3v3` width | 0.48 um | Metal2 vertical pitch (tech LEF) |
| row height | 11 tracks x 0.42 = **4.62 um** | Metal1 horizontal pitch; 11 tracks fit because the cells sit inside DigiBnd (below) |
| VDD / VSS rails | Metal1, 0.44 um wide, centred on y = 4.62 / y = 0 | ORFS `pdn.tcl` followpins width; rows abut and flip on shared rails |
| vertical routing tracks | x = 0.24 + k x 0.48 | centre of each site |
| horizontal routing tracks | y = k x 0.42 | rails on tracks 0 and 11 |
| input pin (A) | Metal1 pad 0.30 x 0.30 (holds a Via1) centred on (track x, y = 1.68, track 4) | M1.d area 0.09 um2; pad over a poly contact |
| output pin (Y) | Metal1 bus 0.22 high on y = 2.10 (track 5), or a 0.30 wide strip on a track x (x1) | Via1 0.19 + V1.c 0.01; M1.b 0.18 to the input pad one track below |
| gate length | 0.45 um for sg13_hv_nmos, **0.40 um for sg13_hv_pmos** (`L`, `Lp`); the gate pitch is set by the 0.45 gate | Gat.a3 (0.45), Gat.a4 (0.40): each gate is drawn 0.45 wide up to y = 2.02 (`lp_jog_y`, 0.18 below the p active) and 0.40 wide, centred, above it, so the width step is off the active (Gat.f); a gate piece shorter than 0.20 below the step is drawn 0.40 whole (a 0.025 ledge under it would break Gat.a). Level shifters keep 0.45 on both devices (their pull-downs are ratioed against the weak pMOS pair). Long-channel delay stages are unchanged. FO4 of the extracted dotaper_inv_hv_1: docs/cells.md |
| nMOS active | y 0.30 - 1.40 (Wn = 1.10 um per finger) | Gat.c end cap 0.18 and poly space 0.18 to the flipped row |
| pMOS active | y 2.20 - 4.30 (Wp = 2.10 um per finger) | NW.c1.dig 0.31 to the NWell top at y = 4.62 |
| n-to-p active gap | 0.80 um | pSD.j1 / pSD.i1: generated pSD 0.40 around the hv pMOS gate must stay 0.40 from the hv nMOS gate |
| NWell | y = 1.80 up to the cell top (merges with the flipped row); 0.22 um past the left/right edges | NW.c1.dig / NW.d1.dig 0.31 in DigiBnd |
| active to cell edge | >= 0.155 um | Act.b 0.21 between neighbours |
| DigiBnd (16/0) | the prBoundary of every cell | relaxes NW.c1/d1 to 0.31 and NW.e1/f1 to 0.24 for digital thick-oxide cells |
| ThickGateOx (44/0) | one rectangle per cell: full height, 0.30 um past left and right | TGO.c 0.27 around hv Activ; abutted cells merge (TGO.e/f 0.86) |
| pSD (14/0) above the NWell edge | one band per cell: y 1.80 to 4.70, 0.03 um past left/right | pSD.i1 (0.40 past the hv pMOS gate), pSD.c 0.18, pSD.a/b/l merge between neighbours and flipped rows |
| tap interval | tapless run between two tap cells <= **36 um** | LU.a and LU.b: any P+ in NWell (N+ in PWell) within 20 um of an NWell (substrate) tie; a tie on both sides of a 36 um run keeps every point within 18 um |

## Vertical stack-up of one row (y in um)

```
 4.84 ┌──────────── VDD rail (Metal1, 0.44) ─────────────┐  pSD band to 4.70
 4.62 ┼ cell top / NWell top / flipped row shares this rail ┼
 4.30 │  pMOS active (Wp 2.10)                             │
 2.20 │  ............................................      │
 2.10 │  output bus Y (track 5)                            │  pSD band from 1.80
 1.80 │ ─ ─ NWell lower edge ─ ─                           │
 1.68 │  input pad A over poly contact (track 4)           │
 1.40 │  nMOS active (Wn 1.10)                             │
 0.30 │  ............................................      │
 0.00 ┼ VSS rail (Metal1, 0.44), shared with flipped row   ┼
```

## What the generator writes and what the GDS step adds

Magic has no drawing layer for ThickGateOx, pSD or DigiBnd: it generates ThickGateOx
and pSD from the hv types on GDS output, and its only DigiBnd type (`digisub`)
isolates the substrate in extraction. `flow/gds_post.py` therefore rewrites these three
layers on each cell's GDS as stated in the table. Magic's per-cell ThickGateOx and
pSD pieces pass DRC on a cell alone but fail TGO.e/f and pSD.a/b/l/c where different
cells abut or rows flip; the row-wide shapes merge cleanly. The abutment array check
(`build/array`) proves it on every cell pair in flipped and unflipped rows.

## Taps and well bias

Ordinary cells carry no well or substrate tie. In extraction the NWell carries a
`VDD` port label and the substrate is named `VSS` (`SUB=VSS`), which is what the row's
tap cells make true; a block-level LVS (issue 5) checks the real ties. The tap cell
`dotaper_tap_hv` (2 sites) has an N+ NWell tie at y 2.10-2.50 strapped to VDD in
Metal1 and a P+ substrate tie at y 0.28-0.72 on VSS; its check extracts it with a
separate substrate name and fails if any node other than VDD and VSS remains.

Per-cell DRC frames each cell with a tap cell on each side, since LU.a/LU.b would
otherwise flag every tapless cell.
