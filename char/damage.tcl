# Make damaged copies of real library files for the damage tests (never the sources).
#   tclsh char/damage.tcl lib IN.lib OUT.lib CELL TABLE ROW COL   halve one value of the
#        first TABLE (cell_rise, ...) of CELL: row = slew index, col = load index
#   tclsh char/damage.tcl lef IN.lef OUT.lef CELL PIN DX          move every rect of PIN
#        of MACRO CELL by DX um in x
source [file dirname [info script]]/common.tcl
lassign $argv mode in out cell
if {[catch {char::readfile $in} t]} { char::die $t }
switch -- $mode {
    lib {
        lassign [lrange $argv 4 end] table row col
        set c [string first "  cell ($cell) \{" $t]
        if {$c < 0} { char::die "no cell $cell in $in" }
        set tb [string first "$table (" $t $c]
        if {$tb < 0} { char::die "no $table in cell $cell" }
        set v [string first "values ( \\" $t $tb]
        # value rows follow, one per line
        set lines [split [string range $t $v end] \n]
        set line [lindex $lines [expr {$row+1}]]
        if {![regexp {^(\s*)"([^"]*)"(.*)$} $line -> ind nums tail]} { char::die "row $row of $table not found" }
        set nums [split $nums ,]
        set old [string trim [lindex $nums $col]]
        if {$old eq ""} { char::die "column $col of $table not found" }
        set nums [lreplace $nums $col $col " [expr {$old/2.0}]"]
        set new "$ind\"[string trimleft [join $nums ,]]\"$tail"
        set lines [lreplace $lines [expr {$row+1}] [expr {$row+1}] $new]
        set t "[string range $t 0 [expr {$v-1}]][join $lines \n]"
        puts "damaged $cell $table\[$row,$col\]: $old -> [expr {$old/2.0}] ns"
    }
    lef {
        lassign [lrange $argv 4 end] pin dx
        set m [string first "MACRO $cell\n" $t]
        if {$m < 0} { char::die "no MACRO $cell in $in" }
        set p [string first "PIN $pin\n" $t $m]
        set e [string first "END $pin\n" $t $p]
        if {$p < 0 || $e < 0} { char::die "no PIN $pin in $cell" }
        set seg [string range $t $p $e]
        set n 0
        while {[regexp {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $seg all x0 y0 x1 y1]} {
            set seg [string map [list $all [format "RECT@ %.3f %.3f %.3f %.3f ;" [expr {$x0+$dx}] $y0 [expr {$x1+$dx}] $y1]] $seg]
            incr n
        }
        set seg [string map {RECT@ RECT} $seg]
        set t "[string range $t 0 [expr {$p-1}]]$seg[string range $t [expr {$e+1}] end]"
        puts "damaged $cell pin $pin: $n rect(s) moved by $dx um"
    }
    default { char::die "usage: damage.tcl lib IN OUT CELL TABLE ROW COL | lef IN OUT CELL PIN DX" }
}
char::writefile $out $t
