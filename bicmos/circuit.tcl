# The FSBiCMOS-style output stage of ../shared/refs/000_ace8f31f0d59a62c.txt (Fig. 1c) drawn
# with the kit's HBTs (sg13g2_hbt_mod.lib) and our thick-oxide MOS devices. Inverting:
#   Q1 (pull-up)   c=VDD b=B1 e=OUT      MP1 VDD->B1 (gate IN), MN1 B1->VSS (gate IN)
#   Q2 (pull-down) c=OUT b=B2 e=VSS      MN2 OUT->B2 (gate IN), MN3 B2->VSS (gate B1)
#   full swing: MPF VDD->OUT and MNF OUT->VSS (gate IN), a small CMOS inverter in parallel
# MOS widths scale with s (the input capacitance); the HBTs keep one size (as the paper does).
namespace eval bicmos {
    # variants: HBT subckt and its emitter count Nx
    variable variants {
        A {dev npn13G2  nx 8 what "npn13G2 totem pole (plain)"}
        B {dev npn13G2v nx 8 what "npn13G2V totem pole (high-voltage HBT)"}
    }
    # process-spec minimum breakdown voltages (V) as given for the kit's HBTs (issue 17 text,
    # IHP SG13G2 process spec); "-" = not stated for that device (the model limit is then used)
    variable spec {
        npn13G2  {bvceo 1.4 bvcbo 3.8 bvebo 1.0}
        npn13G2v {bvceo 2.2 bvcbo - bvebo -}
    }
}
# a worst voltage val against a limit lim (spec minimum or model limit; "-" = none stated): 1 when
# val exceeds it (tests/gates.tcl calls this with numbers)
proc bicmos::exceeds {val lim} { expr {$lim ne "-" && $val > $lim} }
# model file limits (vbe_max vbc_max vce_max) of the HBT subckt, read from the kit's model file
proc bicmos::model_limits {dev} {
    set f [open $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib]
    set t [read $f]; close $f
    set i [string first ".subckt $dev " $t]
    if {$i < 0} { error "no subckt $dev in sg13g2_hbt_mod.lib" }
    set seg [string range $t $i [expr {$i+4000}]]
    set r {}
    foreach k {vbe_max vbc_max vce_max} {
        if {![regexp "\\+\\s*$k\\s*=\\s*(\[0-9.eE+-\]+)" $seg -> v]} { error "no $k for $dev" }
        dict set r $k $v
    }
    return $r
}
# one buffer instance: suffix i, input node, output node, MOS scale s, variant dict
proc bicmos::inst {i in out s var} {
    set dev [dict get $var dev]; set nx [dict get $var nx]
    set w {MP1 4.2 MN1 1.1 MN2 2.2 MN3 1.1 MPF 2.1 MNF 1.1}
    foreach {k v} $w { set W($k) [format %.2fu [expr {$v*$s}]] }
    return "XMP1$i B1$i $in VDD VDD sg13_hv_pmos w=$W(MP1) l=0.45u
XMN1$i B1$i $in VSS VSS sg13_hv_nmos w=$W(MN1) l=0.45u
XMN2$i $out $in B2$i VSS sg13_hv_nmos w=$W(MN2) l=0.45u
XMN3$i B2$i B1$i VSS VSS sg13_hv_nmos w=$W(MN3) l=0.45u
XMPF$i $out $in VDD VDD sg13_hv_pmos w=$W(MPF) l=0.45u
XMNF$i $out $in VSS VSS sg13_hv_nmos w=$W(MNF) l=0.45u
XQ1$i VDD B1$i $out VSS $dev Nx=$nx
XQ2$i $out B2$i VSS VSS $dev Nx=$nx
"
}
