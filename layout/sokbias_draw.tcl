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
# Kit devices
# ------------------------------------------------------------------------------
# A kind is one device of the kit's generator, kept as a cell definition with
# its orientation (0 as the generator draws it), its size and the centres of
# its terminals from its lower-left corner. Blocks keep their kinds in the
# global dict kinds.

proc copy {def orient name} {
    if {$orient eq "0"} { getcell $def } else { getcell $def $orient }
    identify $name
}

proc probe {kind type w l orient} {
    box 0 0 0 0
    magic::gencell sg13g2::$type GEN_$kind w $w l $l nf 1 m 1 \
        viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
    set def [instance list celldef GEN_$kind]
    select cell GEN_$kind
    delete
    box 0 0 0 0
    copy $def $orient PROBE_$kind
    select cell PROBE_$kind
    lassign [box values] bx1 by1 bx2 by2
    set offsets {}
    foreach t {D S G} {
        goto PROBE_$kind/$t
        lassign [box values] tx ty
        dict set offsets $t [list [expr {$tx - $bx1}] [expr {$ty - $by1}]]
    }
    select cell PROBE_$kind
    delete
    return [dict create def $def orient $orient \
        w [expr {$bx2 - $bx1}] h [expr {$by2 - $by1}] offsets $offsets]
}

proc size {kind key} {
    global kinds
    return [dict get $kinds $kind $key]
}

# copy with its lower-left corner at (x, y), returned with its terminal centres
proc place {kind name x y} {
    global kinds
    set x [snap $x]
    set y [snap $y]
    box $x $y $x $y
    copy [dict get $kinds $kind def] [dict get $kinds $kind orient] $name
    set d [dict create x $x y $y]
    dict for {t o} [dict get $kinds $kind offsets] {
        dict set d $t [list [expr {$x + [lindex $o 0]}] [expr {$y + [lindex $o 1]}]]
    }
    return $d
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
