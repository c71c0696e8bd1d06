# Sizing data of lsup_hv (issue 15): threshold voltage of the sg13_hv devices (constant current:
# 222 nA x W/L at |VDS| 0.1 V) at every process corner and -40/25/125 C, and the pull-down/pull-up
# current ratios the latch needs above 1: MN1 (4 x 1.1 / 0.45 um, VGS = VDDL min 1.08 V) against
# MP1 (0.6 / 1.0 um, VGS = -VDD max 3.6 V), MN2 (2 x 1.1 um) against MP2 (0.6 / 2.0 um), both at
# |VDS| 1.8 V. One ngspice run per process corner (temperature loop inside).
# usage: tclsh char/lsvth.tcl OUT.txt    (OUT: Tcl dict corner -> temp -> {vtn vtp r1 r2})
source [file dirname [info script]]/../flow/spice.tcl
lassign $argv out
if {$out eq ""} { puts stderr "lsvth: usage: lsvth.tcl OUT.txt"; exit 2 }
set dir [file dirname $out]/vth; file mkdir $dir
set res {}
foreach p {tt ss ff sf fs} {
    set d "* lsvth mos_$p\n.lib cornerMOShv.lib mos_$p\n.option noinit\n"
    append d "VG g 0 0\nVDN dn 0 0.1\nXN dn g 0 0 sg13_hv_nmos w=1.1u l=0.45u\n"
    append d "VGP gp 0 0\nVDP dp 0 -0.1\nXP dp gp 0 0 sg13_hv_pmos w=0.6u l=1.0u\n"
    append d "VG1 g1 0 1.08\nVD1 d1 0 1.8\nXN1 d1 g1 0 0 sg13_hv_nmos w=4.4u l=0.45u\nXN2 d1 g1 0 0 sg13_hv_nmos w=2.2u l=0.45u\n"
    append d "VGQ gq 0 -3.6\nVDQ dq 0 -1.8\nXP1 dq gq 0 0 sg13_hv_pmos w=0.6u l=1.0u\nVDR dr 0 -1.8\nXP2 dr gq 0 0 sg13_hv_pmos w=0.6u l=2.0u\n"
    append d ".control\n"
    foreach t {-40 25 125} {
        set s [string map {- m} $t]
        append d "option temp=$t\ndc VG 0 1.5 0.002\nlet in = -i(VDN)\nmeas dc vtn_$s find v(g) when in=[expr {222e-9*1.1/0.45}]\n"
        append d "dc VGP 0 -1.5 -0.002\nlet ip = i(VDP)\nmeas dc vtp_$s find v(gp) when ip=[expr {222e-9*0.6/1.0}]\n"
        append d "op\nlet r1_$s = i(VD1)*4.4/6.6/i(VDQ)\nlet r2_$s = i(VD1)*2.2/6.6/i(VDR)\nprint r1_$s r2_$s\n"
    }
    append d ".endc\n.end\n"
    set f [open $dir/$p.sp w]; puts $f $d; close $f
    set r [spice::run $dir $p.sp]
    foreach t {-40 25 125} {
        set s [string map {- m} $t]
        foreach k {vtn vtp r1 r2} { if {![dict exists $r ${k}_$s]} { puts stderr "lsvth: mos_$p $t C: $k not measured (see $dir/$p.log)"; exit 1 } }
        dict set res $p $t [list [dict get $r vtn_$s] [dict get $r vtp_$s] [expr {-[dict get $r r1_$s]}] [expr {-[dict get $r r2_$s]}]]
    }
}
set f [open $out w]; puts $f $res; close $f
