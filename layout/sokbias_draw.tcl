# ------------------------------------------------------------------------------
# sokbias_draw.tcl   drawing helpers shared by the block layouts
# ------------------------------------------------------------------------------

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc via {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

# vertical Metal1 from y1 to y2 at x, 0.26 wide like the device strips
proc stub {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

proc tx {d t} { return [lindex [dict get $d $t] 0] }
proc ty {d t} { return [lindex [dict get $d $t] 1] }

proc mean {values} { return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}] }

# dummies placed before the first and after the last active position
proc ends {dummies active} {
    set first [tcl::mathfunc::min {*}$active]
    set last [tcl::mathfunc::max {*}$active]
    set low 0
    set high 0
    foreach x $dummies {
        if {$x < $first} { incr low } elseif {$x > $last} { incr high }
    }
    return [list $low $high]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# An array of whole units (the reference core) ends its line with the word
# units, so that its groups are held within half a pitch instead of one.

proc write_block {cell centroids} {
    select top cell
    save $cell
    gds write $cell.gds

    set out [open $cell.centroids w]
    foreach c $centroids {
        if {[lindex $c 0] eq "array"} {
            lassign $c kind name cx cy pitch low high units
            puts $out [string trimright [format "array %s %.3f %.3f %.3f %d %d %s" \
                $name $cx $cy $pitch $low $high $units]]
        } else {
            lassign $c kind array name cx cy
            puts $out [format "group %s %s %.3f %.3f" $array $name $cx $cy]
        }
    }
    close $out
}
