# Dotaper row template: every number of the thick-oxide row in one place.
# Read by layout/gen.tcl, flow/*.tcl and (via flow/template.py) the Python helpers.
# Units: microns. Rules cited are from the kit's KLayout deck (sg13g2_maximal.drc)
# and SG13G2_os_layout_rules; see docs/template.md for the reasoning.
namespace eval tpl {
    variable site_w     0.48   ;# SITE width = Metal2 vertical track pitch
    variable track_h    0.42   ;# Metal1 horizontal track pitch (tech LEF)
    variable tracks     11     ;# cell height in tracks
    variable H          4.62   ;# = tracks * track_h
    variable site_name  CoreSiteHV3v3
    variable rail_w     0.44   ;# VDD/VSS Metal1 width, centred on y=0 and y=H (ORFS pdn followpins)
    variable m2_xoff    0.24   ;# vertical tracks at x = m2_xoff + k*site_w
    variable m1_yoff    0.0    ;# horizontal tracks at y = m1_yoff + k*track_h
    variable nw_y       1.80   ;# NWell lower edge; NWell runs to y=H (merges with flipped row)
    variable nw_xext    0.22   ;# NWell overhang past left/right cell edge (NW.c1.dig 0.31 - diff margin)
    variable L          0.45   ;# gate length of sg13_hv_nmos (Gat.a3); gate pitch of both rows
    variable Lp         0.40   ;# gate length of sg13_hv_pmos (Gat.a4): the gate narrows, centred, above lp_jog_y
    variable lp_jog_y   2.02   ;# = pdiff_y0 - poly_ext: the width step is off the active (Gat.f)
    variable ndiff_y0   0.30   ;# nMOS active, bottom
    variable ndiff_y1   1.40   ;# nMOS active, top -> Wn max 1.10
    variable pdiff_y0   2.20   ;# pMOS active, bottom (>= ndiff_y1+0.80: pSD.j1 HV gate spacing)
    variable pdiff_y1   4.30   ;# pMOS active, top -> Wp max 2.10 (NW.c1.dig 0.31 to NWell top at H)
    variable poly_ext   0.18   ;# gate end cap (Gat.c)
    variable diff_margin 0.155 ;# active to cell edge (2x >= Act.b 0.21)
    variable cnt        0.16   ;# contact size (Cnt.a)
    variable cnt_act    0.07   ;# active enclosure of contact (Cnt.c)
    variable cnt_gate   0.11   ;# contact to gate (Cnt.f)
    variable psd_top_ext 0.08 ;# pSD band above H: pdiff_y1 + 0.40 (pSD.i1) - H
    variable psd_xext   0.03   ;# pSD band past left/right cell edge: pSD.c 0.18 - diff_margin
    variable pc_y       1.68   ;# input pin track (track 4): a Via1 here lands inside the pad
    variable pad_yc     1.66   ;# pad and poly contact centre: 0.18 (M1.b) below the output bus at 1.99
    variable ybus_y     2.10   ;# output bus track (track 5)
    variable pad_w      0.30   ;# Metal1 pad over poly contact (M1.d area 0.09)
    variable pad_h      0.30   ;# pad 0.30 x 0.30 holds a Via1 (0.19) with 0.055 enclosure
    variable ybus_h     0.22   ;# output bus height: Via1 0.19 + 2 x V1.c 0.01
    variable m1_w       0.16   ;# M1.a
    variable m1_s       0.18   ;# M1.b
    variable tap_max    36.0   ;# max tap-to-tap edge gap: 2 x LU.a (20 um) with margin; see docs/template.md
    variable vdd        3.3
    # corners: name -> {model-lib-section VDD temperature}
    variable corners {typ {mos_tt 3.3 25} slow {mos_ss 3.0 125} fast {mos_ff 3.6 -40}}
    variable Wn 1.10      ;# = ndiff_y1 - ndiff_y0, per finger
    variable Wp 2.10      ;# = pdiff_y1 - pdiff_y0, per finger
}
namespace eval tpl {
    variable site_sym   Y      ;# SITE symmetry in the LEF (rows flipped about X by the placer; cells carry X Y)
    variable macro_sym  {X Y}  ;# SYMMETRY of every MACRO
}
