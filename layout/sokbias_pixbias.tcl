# ------------------------------------------------------------------------------
# sokbias_pixbias.tcl   drawn layout of the pixel bias diodes
# ------------------------------------------------------------------------------
# Run by magic in batch from build/layout. Devices come from the kit's
# generators and every copy is placed with getcell. Each diode is its own
# small array, standing upright like the pixel load that it biases, with a
# dummy at each end. The nMOS array stands on the left, the two pMOS arrays
# are stacked in one well on the right.

set cell sokbias_pixbias

# a layout left by an earlier run would be loaded and drawn over
file delete -force $cell.mag
load $cell
box 0 0 0 0

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Type, w and l in um, and finger count of each diode. They must agree with
# the schematic. A finger is one device of w and l, and the fingers of a
# diode stand side by side in its array.

#           type          w    l    fingers
set DEVICES {
    PS  {sg13_lv_pmos  2    20   1}
    PL  {sg13_lv_pmos  2    10   1}
    NL  {sg13_lv_nmos  1    80   1}
}
set DUMMY 1

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] sokbias_draw.tcl]

set GAP        0.45
set pins       {}
set centroids  {}

# Via and Metal2 pad, large enough for the Metal2 area rule. The pad of a
# net is kept for its port label, which is written at the end in port order.
proc pad {net x y} {
    global pins
    via $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    if {$net ne "" && ![dict exists $pins $net]} { dict set pins $net [list $x $y] }
}

# Substrate or well tap over a rectangle, psd or nsd. The contact strip is
# drawn inside the diffusion along its long side, because magic cuts
# contacts right up to the edge of a contact area.
proc tap {type x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $type]
    rect $type $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.17}] [expr {$yc - 0.08}] [expr {$x2 - 0.17}] [expr {$yc + 0.08}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xc - 0.08}] [expr {$y1 + 0.17}] [expr {$xc + 0.08}] [expr {$y2 - 0.17}]
    }
    rect metal1 $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Calling the generator again for a device that it has drawn before fails
# after a while, so each diode is generated once and every finger and dummy
# is a getcell of it. Terminal offsets are read once from a probe copy.
# Orientation 90 stands a device upright, gate contact on the right, S at
# the bottom and D at the top.

set ORIENT 90
set kinds  {}

dict for {kind spec} $DEVICES {
    lassign $spec type w l fingers
    set probed [probe $kind $type $w $l $ORIENT]
    dict set probed fingers $fingers
    dict set probed pitch [snap [expr {[dict get $probed w] + $GAP}]]
    dict set kinds $kind $probed
}

# dummy: one Metal1 plate over both strips and the gate contact, with a
# stub down to the rail at y
proc tieoff {d y} {
    rect metal1 [expr {[tx $d S] - 0.13}] [expr {[ty $d S] - 0.13}] \
        [expr {[tx $d G] + 0.08}] [expr {[ty $d D] + 0.13}]
    stub [tx $d S] $y [ty $d S]
}

# ------------------------------------------------------------------------------
# Diode array
# ------------------------------------------------------------------------------
# The fingers of one diode between DUMMY dummies at each end. Every finger
# has its source on the rail at y rail and its drain strapped to its gate
# contact. The drains rise to a Metal2 bar above the array, which carries
# the port pad. Returns the x just right of the array and the y of the bar.

proc diode {kind x0 yb rail} {
    global DUMMY centroids
    set pitch [size $kind pitch]
    set n [expr {[size $kind fingers] + 2 * $DUMMY}]
    set bar [expr {$yb + [size $kind h] + 0.8}]
    set active {}
    set dummies {}
    for {set col 0} {$col < $n} {incr col} {
        set x [expr {$x0 + $col * $pitch}]
        if {$col < $DUMMY || $col >= $n - $DUMMY} {
            set d [place $kind D$kind$col $x $yb]
            tieoff $d $rail
            lappend dummies [tx $d S]
            continue
        }
        set d [place $kind $kind[expr {$col - $DUMMY + 1}] $x $yb]
        stub [tx $d S] $rail [ty $d S]
        rect metal1 [tx $d D] [expr {[ty $d D] - 0.4}] [expr {[tx $d G] + 0.08}] [expr {[ty $d D] + 0.13}]
        stub [tx $d D] [ty $d D] $bar
        via [tx $d D] $bar
        lappend active [tx $d D]
    }
    rect metal2 [expr {[lindex $active 0] - 0.15}] [expr {$bar - 0.15}] \
        [expr {[lindex $active end] + 0.15}] [expr {$bar + 0.15}]
    pad $kind [lindex $active [expr {[llength $active] / 2}]] $bar

    set cy [expr {$yb + [size $kind h] / 2.0}]
    set cx [expr {([lindex $active 0] + [lindex $active end]) / 2.0}]
    lappend centroids [list array $kind $cx $cy $pitch {*}[ends $dummies $active]]
    lappend centroids [list group $kind $kind [mean $active] $cy]
    return [list [expr {$x0 + ($n - 1) * $pitch + [size $kind w]}] $bar]
}

# ------------------------------------------------------------------------------
# nMOS array
# ------------------------------------------------------------------------------
# Matching: NL is one upright finger of the R load's size with a dummy of
# the same unit at each end. The pixel's R load must be drawn the same way,
# because the diode tracks its load only when unit, orientation and
# neighbours agree.

set RAIL  0.5
set YB    1.4
set NX0   0.0

set x [expr {$NX0 + 0.5 + 0.6}]
# NL: R load (pixel M8), l=80u against nMOS DIBL
set x [lindex [diode NL $x $YB [expr {$RAIL / 2.0}]] 0]
set NX1 [expr {$x + 0.6}]
set ntop [expr {$YB + [size NL h]}]
tap psd $NX0 0.0 [expr {$NX1 + 0.5}] $RAIL

# The finger reaches far above the rail, so taps run up both array ends.
tap psd $NX0 $RAIL [expr {$NX0 + 0.5}] $ntop
tap psd $NX1 $RAIL [expr {$NX1 + 0.5}] $ntop
pad VSS [expr {($NX0 + $NX1 + 0.5) / 2.0}] [expr {$RAIL / 2.0}]

# ------------------------------------------------------------------------------
# pMOS arrays
# ------------------------------------------------------------------------------
# Matching: PS and PL are each one upright finger of their pixel load's
# length (the F load and the F' load, 1.2 and 2.7 times as wide), each
# between two dummies of the same unit, and the pixel's loads must be drawn
# in the same orientation. PL is stacked
# above PS in the same well, each on its own VDD rail, so that neither
# array has the other as a neighbour along its length.

set WX0 [expr {$NX1 + 0.5 + 1.5}]
set PX0 [expr {$WX0 + 0.6}]
set PRAIL 0.8
set width [expr {max(([size PS fingers] + 2 * $DUMMY - 1) * [size PS pitch] + [size PS w], \
                     ([size PL fingers] + 2 * $DUMMY - 1) * [size PL pitch] + [size PL w])}]
set cx0 [expr {$PX0 + 0.8 + 0.6}]
set PX1 [expr {$cx0 + $width + 0.6}]

tap nsd $PX0 0.0 [expr {$PX1 + 0.8}] $PRAIL
# PS: F load (pixel M5)
set sbar [lindex [diode PS $cx0 [expr {$PRAIL + 0.6}] [expr {$PRAIL / 2.0}]] 1]
set lrail [expr {$sbar + 0.8}]
tap nsd $PX0 $lrail [expr {$PX1 + 0.8}] [expr {$lrail + $PRAIL}]
# PL: F' load (pixel M6)
set lbar [lindex [diode PL $cx0 [expr {$lrail + $PRAIL + 0.6}] [expr {$lrail + $PRAIL / 2.0}]] 1]
set ptop [expr {$lbar + 0.6}]

# well taps up both ends, which also join the two VDD rails
tap nsd $PX0 $PRAIL [expr {$PX0 + 0.8}] $lrail
tap nsd $PX1 $PRAIL [expr {$PX1 + 0.8}] $lrail
tap nsd $PX0 [expr {$lrail + $PRAIL}] [expr {$PX0 + 0.8}] $ptop
tap nsd $PX1 [expr {$lrail + $PRAIL}] [expr {$PX1 + 0.8}] $ptop
rect nwell $WX0 -0.6 [expr {$PX1 + 0.8 + 0.6}] [expr {$ptop + 0.6}]
pad VDD [expr {($PX0 + $PX1 + 0.8) / 2.0}] [expr {$PRAIL / 2.0}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach net {VDD VSS PS PL NL} {
    lassign [dict get $pins $net] x y
    box [snap [expr {$x - 0.2}]] [snap [expr {$y - 0.3}]] [snap [expr {$x + 0.2}]] [snap [expr {$y + 0.3}]]
    label $net c metal2
    port make
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_block $cell $centroids
quit -noprompt
