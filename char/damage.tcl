# Make damaged copies of real library files for the damage tests (never the sources).
#   tclsh char/damage.tcl lib IN.lib OUT.lib CELL TABLE ROW COL   halve one value of the
#        first TABLE (cell_rise, ...) of CELL: row = slew index, col = load index
#   tclsh char/damage.tcl lef IN.lef OUT.lef CELL PIN DX          move every rect of PIN
#        of MACRO CELL by DX um in x
#   tclsh char/damage.tcl lefdir IN.lef OUT.lef CELL PIN DIR       DIRECTION of PIN := DIR
#   tclsh char/damage.tcl lefobs IN.lef OUT.lef CELL               remove the OBS of CELL
#   tclsh char/damage.tcl lefsite IN.lef OUT.lef SITE WHAT VALUE   SITE's SYMMETRY or SIZE := VALUE
#   tclsh char/damage.tcl lefrail IN.lef OUT.lef CELL PIN DX       cut DX um off the right end
#        of every rect of PIN of CELL that reaches the cell's right edge
#   tclsh char/damage.tcl cap IN.lib OUT.lib CELL PIN F      scale every capacitance
#        attribute (capacitance, rise/fall, ranges) of input PIN of CELL by F
#   tclsh char/damage.tcl power IN.lib OUT.lib CELL PIN F    scale the rise_power and
#        fall_power tables of CELL's internal_power group related to PIN by F
#   tclsh char/damage.tcl table IN.lib OUT.lib CELL TABLE F  scale every value of every TABLE
#        group (rise_transition, cell_fall, ...) of CELL by F
#   tclsh char/damage.tcl swap IN.lib OUT.lib CELL           swap cell_rise with cell_fall
#        and rise_transition with fall_transition in every timing group of CELL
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
    lefdir - lefobs - lefrail {
        set m [string first "MACRO $cell\n" $t]
        if {$m < 0} { char::die "no MACRO $cell in $in" }
        set e [string first "\nEND $cell\n" $t $m]
        set seg [string range $t $m $e]
        switch -- $mode {
            lefdir {
                lassign [lrange $argv 4 end] pin dir
                if {![regsub "(  PIN $pin\n    DIRECTION )\\S+ ;" $seg "\\1$dir ;" seg]} { char::die "no DIRECTION of PIN $pin in $cell" }
                puts "damaged $cell pin $pin: DIRECTION $dir"
            }
            lefobs {
                if {![regsub {\n  OBS\n.*?\n  END\n} $seg "\n" seg]} { char::die "no OBS in $cell" }
                puts "damaged $cell: OBS removed"
            }
            lefrail {
                lassign [lrange $argv 4 end] pin dx
                if {![regexp {SIZE ([0-9.]+) BY} $seg -> w]} { char::die "no SIZE in $cell" }
                set p [string first "  PIN $pin\n" $seg]
                set q [string first "  END $pin\n" $seg $p]
                if {$p < 0 || $q < 0} { char::die "no PIN $pin in $cell" }
                set ps [string range $seg $p $q]; set n 0
                foreach {all x0 y0 x1 y1} [regexp -all -inline {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $ps] {
                    if {abs($x1-$w) > 1e-6} continue
                    set ps [string map [list $all [format "RECT %.3f %.3f %.3f %.3f ;" $x0 $y0 [expr {$x1-$dx}] $y1]] $ps]
                    incr n
                }
                if {!$n} { char::die "no rect of $pin reaches the right edge of $cell" }
                set seg "[string range $seg 0 [expr {$p-1}]]$ps[string range $seg [expr {$q+1}] end]"
                puts "damaged $cell pin $pin: $n rect(s) shortened by $dx um at the right edge"
            }
        }
        set t "[string range $t 0 [expr {$m-1}]]$seg[string range $t [expr {$e+1}] end]"
    }
    lefsite {
        lassign [lrange $argv 4 end] what val
        set m [string first "SITE $cell\n" $t]
        set e [string first "\nEND $cell\n" $t $m]
        if {$m < 0 || $e < 0} { char::die "no SITE $cell in $in" }
        set seg [string range $t $m $e]
        switch -- $what {
            SYMMETRY { set n [regsub {SYMMETRY [^;]*;} $seg "SYMMETRY $val ;" seg] }
            SIZE { set n [regsub {SIZE [^;]*;} $seg "SIZE $val ;" seg] }
            default { char::die "lefsite: WHAT is SYMMETRY or SIZE" }
        }
        if {!$n} { char::die "no $what in SITE $cell" }
        set t "[string range $t 0 [expr {$m-1}]]$seg[string range $t [expr {$e+1}] end]"
        puts "damaged SITE $cell: $what $val"
    }
    cap - power - swap - table {
        # the cell group: from its header to the next cell or the end of the library
        set c [string first "  cell ($cell) \{" $t]
        if {$c < 0} { char::die "no cell $cell in $in" }
        set e [string first "\n  cell (" $t [expr {$c+1}]]
        if {$e < 0} { set e [string last "\n\}" $t] }
        set seg [string range $t $c $e]
        switch -- $mode {
            cap {
                lassign [lrange $argv 4 end] pin f
                set p [string first "    pin ($pin) \{\n      direction : input;" $seg]
                if {$p < 0} { char::die "no input pin $pin in $cell" }
                set q [string first "\n    \}\n" $seg $p]
                set ps [string range $seg $p $q]
                set n 0
                set ps [join [lmap line [split $ps \n] {
                    if {[regexp {^(\s*)((?:rise_|fall_)?capacitance(?:_range)?)\s*(:|\()\s*([^;)]*)(\)?;)$} $line -> ind key sep vals tail]} {
                        set vals [join [lmap v [split $vals ,] { format %.6g [expr {[string trim $v]*$f}] }] ", "]
                        incr n
                        set line [expr {$sep eq ":" ? "$ind$key : $vals$tail" : "$ind$key ($vals$tail"}]
                    }
                    set line
                }] \n]
                if {$n == 0} { char::die "no capacitance on pin $pin of $cell" }
                set seg "[string range $seg 0 [expr {$p-1}]]$ps[string range $seg [expr {$q+1}] end]"
                puts "damaged $cell pin $pin: $n capacitance attributes scaled by $f"
            }
            power {
                lassign [lrange $argv 4 end] pin f
                set p [string first "internal_power () \{\n        related_pin : \"$pin\";" $seg]
                if {$p < 0} { char::die "no internal_power related to $pin in $cell" }
                set q [string first "\n      \}\n" $seg $p]
                set ps [string range $seg $p $q]
                set n 0; set inval 0
                set ps [join [lmap line [split $ps \n] {
                    if {[regexp {values \(} $line]} { set inval 1 } elseif {$inval && [regexp {^(\s*)"([^"]*)"(.*)$} $line -> ind nums tail]} {
                        set line "$ind\"[join [lmap v [split $nums ,] { format %.6g [expr {[string trim $v]*$f}] }] ", "]\"$tail"
                        incr n
                    } elseif {[regexp {\);} $line]} { set inval 0 }
                    set line
                }] \n]
                if {$n == 0} { char::die "no table rows in the internal_power of $pin in $cell" }
                set seg "[string range $seg 0 [expr {$p-1}]]$ps[string range $seg [expr {$q+1}] end]"
                puts "damaged $cell internal_power related to $pin: $n table rows scaled by $f"
            }
            table {
                lassign [lrange $argv 4 end] table f
                set n 0; set inval 0
                set seg [join [lmap line [split $seg \n] {
                    if {[regexp "^\\s*$table \\(" $line]} { set inval 1 } elseif {$inval == 1 && [regexp {values \(} $line]} { set inval 2 }
                    if {$inval == 2 && [regexp {^(\s*)"([^"]*)"(.*)$} $line -> ind nums tail]} {
                        set line "$ind\"[join [lmap v [split $nums ,] { format %.6g [expr {[string trim $v]*$f}] }] ", "]\"$tail"
                        incr n
                    }
                    if {$inval == 2 && [regexp {\);} $line]} { set inval 0 }
                    set line
                }] \n]
                if {$n == 0} { char::die "no $table table rows in $cell" }
                puts "damaged $cell: $n $table table rows scaled by $f"
            }
            swap {
                set n [regsub -all {(cell_rise|cell_fall|rise_transition|fall_transition) \(} $seg {@\1@ (} seg]
                if {$n == 0} { char::die "no timing tables in $cell" }
                set seg [string map {@cell_rise@ cell_fall @cell_fall@ cell_rise @rise_transition@ fall_transition @fall_transition@ rise_transition} $seg]
                puts "damaged $cell: $n timing tables swapped rise/fall"
            }
        }
        set t "[string range $t 0 [expr {$c-1}]]$seg[string range $t [expr {$e+1}] end]"
    }
    default { char::die "usage: damage.tcl lib IN OUT CELL TABLE ROW COL | lef IN OUT CELL PIN DX | cap IN OUT CELL PIN F | power IN OUT CELL PIN F | swap IN OUT CELL | table IN OUT CELL TABLE F | lefdir IN OUT CELL PIN DIR | lefobs IN OUT CELL | lefsite IN OUT SITE SYMMETRY|SIZE VALUE | lefrail IN OUT CELL PIN DX" }
}
char::writefile $out $t
