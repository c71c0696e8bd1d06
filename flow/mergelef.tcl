# Merge per-cell LEF files into one library LEF, with our SITE first.
# usage: tclsh mergelef.tcl OUT cell1.lef cell2.lef ...
source [file dirname [info script]]/../tech/template.tcl
set out [lindex $argv 0]
set o [open $out w]
puts $o "VERSION 5.7 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\n"
puts $o "SITE $::tpl::site_name\n  CLASS CORE ;\n  SYMMETRY $::tpl::site_sym ;\n  SIZE [format %.3f $::tpl::site_w] BY [format %.3f $::tpl::H] ;\nEND $::tpl::site_name\n"
foreach f [lsort [lrange $argv 1 end]] {
    set fd [open $f]; set t [read $fd]; close $fd
    if {![regexp {(MACRO .*?\nEND \S+)\s*\nEND LIBRARY} $t -> m]} { puts stderr "no MACRO in $f"; exit 1 }
    puts $o "$m\n"
}
puts $o "END LIBRARY"
close $o
