# ------------------------------------------------------------------------------
# sokbias_ref.tcl   drawn layout of the trimmed beta-multiplier reference
# ------------------------------------------------------------------------------
# Run by magic in batch from build/layout. Devices come from the kit's
# generators, wires are straight Metal1 and Metal2 pieces with hand-drawn
# Via1. Inside the rows wires run on Metal2 over the device strips, in the
# channel at the left they run on Metal1 into vertical Metal2 trunks.

# a layout left by an earlier run would be loaded and drawn over
set cell sokbias_ref
file delete -force $cell.mag
load $cell
box 0 0 0 0

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] sokbias_draw.tcl]

set TRUNK0    0.6
set TRUNKP    0.8
set feeds     {}
set centroids {}

# vertical stub that ends in a via on a lane
proc drop {x y lane} {
    if {$lane < $y} { stub $x [expr {$lane - 0.15}] $y } else { stub $x $y [expr {$lane + 0.15}] }
    via $x $lane
}

# horizontal Metal2 lane, and for a net that leaves the row its feed
proc lane {net y x1 x2} {
    global feeds XB
    if {$net ne ""} {
        set x1 $XB
        via $XB $y
        lappend feeds [list $net $y 0.3]
    }
    rect metal2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

# Metal1 rail or bar that runs into the channel as its own feed
proc bar {net y1 y2 x2} {
    global feeds XB
    rect metal1 [expr {$XB - 0.15}] $y1 $x2 $y2
    lappend feeds [list $net [expr {($y1 + $y2) / 2.0}] [expr {$y2 - $y1}]]
}

# Substrate and well taps. The contact strip is drawn inside the diffusion,
# because magic cuts contacts right up to the edge of a contact area.
proc ptap {net y x2} {
    global X0
    rect psd [expr {$X0 - 0.5}] $y $x2 [expr {$y + 0.5}]
    rect psc [expr {$X0 - 0.33}] [expr {$y + 0.17}] [expr {$x2 - 0.17}] [expr {$y + 0.33}]
    bar $net $y [expr {$y + 0.5}] $x2
}

proc ntap {net y x2} {
    global X0
    rect nsd [expr {$X0 - 0.5}] $y $x2 [expr {$y + 0.8}]
    rect nsc [expr {$X0 - 0.33}] [expr {$y + 0.32}] [expr {$x2 - 0.17}] [expr {$y + 0.48}]
    bar $net $y [expr {$y + 0.8}] $x2
}

# Place one generated MOS with the lower-left of its diffusion at (x, yb).
# Gate contacts go on top, or at the bottom for a dummy. Returns a dict with
# the strip centres, the strip span, the gate contact span and the outline.
proc mos {name type w l nf x yb {dummy 0}} {
    set pmos [string match *pmos $type]
    set side [expr {$pmos ? 0.31 : 0.0}]
    set wd   [expr {$w < 0.3 ? 0.3 : $w}]
    if {$dummy} {
        set below 0.37
    } else {
        set below [expr {$pmos ? 0.31 : 0.18}]
    }
    box [snap [expr {$x - $side}]] [snap [expr {$yb - $below}]] \
        [snap [expr {$x - $side}]] [snap [expr {$yb - $below}]]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 \
        viasrc 0 viadrn 0 viagate 0 topc [expr {!$dummy}] botc $dummy
    select cell $name
    set bb [box values]
    set xr [expr {[lindex $bb 2] - $side}]
    set strips [list [expr {$x + 0.15}]]
    for {set k 1} {$k < $nf} {incr k} {
        lappend strips [expr {$x + 0.15 + $k * ($l + 0.38)}]
    }
    lappend strips [expr {$xr - 0.15}]
    if {$w < 0.3} {
        set g1 [expr {$yb + (0.3 + $w) / 2.0 + 0.15}]
    } else {
        set g1 [expr {$yb + $w + 0.14}]
    }
    if {$dummy} { set g1 [expr {$yb - 0.30}] }
    return [dict create strips $strips x1 $x x2 $xr yb $yb yt [expr {$yb + $wd}] \
        s1 [expr {$yb + 0.07}] s2 [expr {$yb + $wd - 0.07}] g1 $g1 g2 [expr {$g1 + 0.16}] \
        bb $bb cx [expr {($x + $xr) / 2.0}] cy [expr {$yb + $wd / 2.0}]]
}

proc strip {d k} { return [lindex [dict get $d strips] $k] }

# dummy device tied off: every strip and the bottom gate contact under one
# Metal1 plate that reaches the rail below
proc tieoff {d rail} {
    rect metal1 [expr {[dict get $d x1] + 0.02}] $rail [expr {[dict get $d x2] - 0.02}] \
        [expr {[dict get $d s1] + 0.3}]
}

# Every segment is a copy of one generated cell. Calling the generator once
# per segment left magic editing the resistor cell after a few dozen calls.
proc rppd {name x yc} {
    global rppdcell
    box [snap [expr {$x - 0.25}]] [snap [expr {$yc - 2.23}]] \
        [snap [expr {$x - 0.25}]] [snap [expr {$yc - 2.23}]]
    if {![info exists rppdcell]} {
        magic::gencell sg13g2::rppd $name w 0.5 l 3.6 m 1 nx 1 bar 0 guard 0 vias 0
        set rppdcell [instance list celldef $name]
    } else {
        getcell $rppdcell
        identify $name
    }
}

proc centroid {args} {
    global centroids
    lappend centroids $args
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Trunks of the channel, left to right. Ports are labelled on them in the
# port order of the schematic.

set trunks {VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 IOUT VBP VBPC
            NG RSRC RT8 RT4 RT2 RT1 OUTSRC START}
set XB [expr {$TRUNK0 + [llength $trunks] * $TRUNKP + 0.3}]
set X0 [expr {$XB + 1.2}]
set XE [expr {$X0 + 58.0}]

# substrate rails under the resistor, the switch row and the core
set RAIL0  0.0
set RAIL1 16.0
set RAIL2 37.9

# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------
# One row of equal 3.6 um segments. The trim bits sit in mirrored pairs
# between pairs of the fixed part, the unit bit R1 in the middle, so every
# group shares the centre of the row. Two dummy segments at each end.

set RPITCH 1.2
set RYC    6.4
set order {F F F F F F F R8 F R4 F R8 F R2 F R8 F R4 F R8 F R1
           F R8 F R4 F R8 F R2 F R8 F R4 F R8 F F F F F F F}
set RDUMMY 2
set rx0 [expr {$X0 + 1.0}]
set rtop [expr {$RYC + 2.08}]
set rbot [expr {$RYC - 2.08}]

ptap VSS $RAIL0 $XE

set rdummies {}
for {set col 0} {$col < $RDUMMY} {incr col} { lappend rdummies $col }
foreach group $order {
    lappend members($group) $col
    incr col
}
for {set k 0} {$k < $RDUMMY} {incr k} { lappend rdummies $col; incr col }

proc rx {col} { global rx0 RPITCH; return [expr {$rx0 + $col * $RPITCH}] }

set names {F RF R8 R8 R4 R4 R2 R2 R1 R1}
foreach group {F R8 R4 R2 R1} {
    set n 0
    foreach col $members($group) {
        incr n
        rppd [dict get $names $group]_$n [rx $col] $RYC
    }
}
set n 0
foreach col $rdummies { rppd RD_[incr n] [rx $col] $RYC }

# dummies to both rails
ptap VSS $RAIL1 $XE
foreach col $rdummies {
    set x [rx $col]
    stub $x [expr {$RAIL0 + 0.25}] $rbot
    stub $x $rtop [expr {$RAIL1 + 0.25}]
}

# Each group runs in series from left to right, turning at the bottom and
# the top in turn. Links use their own lane, so groups never cross.
set blanes {F 1.2 R8 1.9 R4 2.6 R2 3.3}
set tlanes {F 9.5 R8 10.2 R4 10.9 R2 11.6}
set nlanes {RSRC 12.3 RT8 13.0 RT4 13.7 RT2 14.4 RT1 15.1}
set ends {F {RSRC RT8} R8 {RT8 RT4} R4 {RT4 RT2} R2 {RT2 RT1} R1 {RT1 VSS}}
set nodex {}
foreach group {F R8 R4 R2 R1} {
    set cols $members($group)
    set first [rx [lindex $cols 0]]
    dict lappend nodex [lindex [dict get $ends $group] 0] $first
    drop $first $rtop [dict get $nlanes [lindex [dict get $ends $group] 0]]
    for {set k 1} {$k < [llength $cols]} {incr k} {
        set xa [rx [lindex $cols [expr {$k - 1}]]]
        set xb [rx [lindex $cols $k]]
        if {$k % 2} {
            set y [dict get $blanes $group]
            drop $xa $rbot $y
            drop $xb $rbot $y
        } else {
            set y [dict get $tlanes $group]
            drop $xa $rtop $y
            drop $xb $rtop $y
        }
        lane "" $y $xa $xb
    }
    set last [rx [lindex $cols end]]
    set exit [lindex [dict get $ends $group] 1]
    if {$exit eq "VSS"} {
        stub $last [expr {$RAIL0 + 0.25}] $rbot
    } elseif {[llength $cols] % 2} {
        error "group $group must leave at the top"
    } else {
        dict lappend nodex $exit $last
        drop $last $rtop [dict get $nlanes $exit]
    }
}
dict for {net xs} $nodex {
    lane $net [dict get $nlanes $net] $XB [tcl::mathfunc::max {*}$xs]
}

set rcx [expr {([rx $RDUMMY] + [rx [expr {$RDUMMY + [llength $order] - 1}]]) / 2.0}]
set ractive {}
foreach group {F R8 R4 R2 R1} { lappend ractive {*}$members($group) }
centroid array RES $rcx $RYC $RPITCH {*}[ends $rdummies $ractive]
foreach group {F R8 R4 R2 R1} {
    set sum 0.0
    foreach col $members($group) { set sum [expr {$sum + [rx $col]}] }
    centroid group RES [dict get {F FIXED R8 R8 R4 R4 R2 R2 R1 R1} $group] \
        [expr {$sum / [llength $members($group)]}] $RYC
}

# ------------------------------------------------------------------------------
# Trim switches and start-up nMOS
# ------------------------------------------------------------------------------
# Gates rise to lanes above the row, drains and sources drop to lanes below.

set top 32.5
set x [expr {$X0 + 1.0}]
set devs {}
foreach {name w l} {MS8 5 0.13 MS4 5 0.13 MS2 5 0.13 MS1 5 0.13
                    MSD 10 4 MSK 0.5 1 MNB 1 4} {
    set wd [expr {$w < 0.3 ? 0.3 : $w}]
    dict set devs $name [mos $name sg13_lv_nmos $w $l 1 $x [expr {$top - $wd}]]
    set x [expr {$x + $l + 0.68 + 1.6}]
}

# terminal nets: drain, gate, source
set nets {MS8 {RT8 TRIM3 RT4} MS4 {RT4 TRIM2 RT2} MS2 {RT2 TRIM1 RT1}
          MS1 {RT1 TRIM0 VSS} MSD {START NG VSS} MSK {VBP START NG}
          MNB {VBPC NG VSS}}
set slanes {RT8 17.2 RT4 17.9 RT2 18.6 RT1 19.3 START 20.0 VBP 20.7 NG 21.4 VBPC 22.1}
set glanes {TRIM3 33.5 TRIM2 34.2 TRIM1 34.9 TRIM0 35.6 NG 36.3 START 37.0}
ptap VSS $RAIL2 $XE
set reach {}
dict for {name d} $devs {
    lassign [dict get $nets $name] dn gn sn
    foreach net [list $dn $sn] x [list [strip $d 0] [strip $d 1]] {
        if {$net eq "VSS"} {
            stub $x [expr {$RAIL1 + 0.25}] [dict get $d s1]
        } else {
            drop $x [expr {[dict get $d s1] + 0.1}] [dict get $slanes $net]
            dict lappend reach s$net $x
        }
    }
    set gx [dict get $d cx]
    drop $gx [dict get $d g1] [dict get $glanes $gn]
    dict lappend reach g$gn $gx
}
dict for {key xs} $reach {
    set net [string range $key 1 end]
    set y [dict get [expr {[string index $key 0] eq "s" ? $slanes : $glanes}] $net]
    lane $net $y $XB [tcl::mathfunc::max {*}$xs]
}

# ------------------------------------------------------------------------------
# Core nMOS
# ------------------------------------------------------------------------------
# Nine units, each an upper device of two 20 um fingers in series with a
# lower device, drawn side by side. The M1 unit sits in the middle of a
# 3 by 3 common centroid with the eight M2 units around it. A ring of dummy
# units and dummy end fingers gives every active unit the same neighbours.

set CPITCH 22.2
set UPITCH 11.0
set cx0 [expr {$X0 + 0.6}]
set ux0 [expr {$cx0 + 2.68 + 0.6}]
set grid {
    {D D D}
    {M2 M2 M2}
    {M2 M1 M2}
    {M2 M2 M2}
    {D D D}
}
set m2n 0
set cx1 1e9
set cx2 -1e9
for {set row 0} {$row < 5} {incr row} {
    set rail [expr {$RAIL2 + $row * $CPITCH}]
    set yb [expr {$rail + 1.1}]
    set yt [expr {$yb + 20.0}]
    set active [expr {$row > 0 && $row < 4}]
    set coredummies($row) {}

    # end fingers
    set dl [mos CDL$row sg13_lv_nmos 20 2 1 $cx0 $yb 1]
    tieoff $dl [expr {$rail + 0.25}]
    set xr [expr {$ux0 + 3 * $UPITCH}]
    set dr [mos CDR$row sg13_lv_nmos 10 4 1 $xr [expr {$yt - 10.0}] 1]
    tieoff $dr [expr {$rail + 0.25}]
    lappend coredummies($row) [dict get $dl cx] [dict get $dr cx]

    set lanes {}
    for {set col 0} {$col < 3} {incr col} {
        set kind [lindex $grid $row $col]
        set x [expr {$ux0 + $col * $UPITCH}]
        if {$kind eq "D"} {
            set t [mos CT$row$col sg13_lv_nmos 20 2 2 $x $yb 1]
            set b [mos CB$row$col sg13_lv_nmos 10 4 1 [expr {$x + 5.66}] [expr {$yt - 10.0}] 1]
            tieoff $t [expr {$rail + 0.25}]
            tieoff $b [expr {$rail + 0.25}]
            lappend coredummies($row) [expr {([dict get $t x1] + [dict get $b x2]) / 2.0}]
            continue
        }
        if {$kind eq "M1"} {
            set t [mos M1T sg13_lv_nmos 20 2 2 $x $yb]
            set b [mos M1B sg13_lv_nmos 10 4 1 [expr {$x + 5.66}] [expr {$yt - 10.0}]]
            # drain to its own gate, source of the lower device to the rail
            stub [strip $t 1] [dict get $t s2] [expr {$yt + 0.3}]
            stub [strip $b 1] [expr {$rail + 0.25}] [dict get $b s1]
        } else {
            incr m2n
            set t [mos M2T$m2n sg13_lv_nmos 20 2 2 $x $yb]
            set b [mos M2B$m2n sg13_lv_nmos 10 4 1 [expr {$x + 5.66}] [expr {$yt - 10.0}]]
            drop [strip $t 1] [expr {$yt - 1.0}] [expr {$yt - 1.5}]
            drop [strip $b 1] [expr {$yt - 6.0}] [expr {$yt - 5.5}]
            dict lappend lanes VBP [strip $t 1]
            dict lappend lanes RSRC [strip $b 1]
        }
        # middle node: outer strips of the upper device, drain of the lower one
        drop [strip $t 0] [expr {$yt - 3.0}] [expr {$yt - 3.5}]
        drop [strip $t 2] [expr {$yt - 3.0}] [expr {$yt - 3.5}]
        lane "" [expr {$yt - 3.5}] [strip $t 0] [strip $t 2]
        rect metal1 [expr {[strip $t 2] - 0.13}] [expr {$yt - 8.0}] \
            [expr {[strip $b 0] + 0.13}] [expr {$yt - 7.7}]
        set ucx [expr {([dict get $t x1] + [dict get $b x2]) / 2.0}]
        set ucy [expr {$yb + 10.0}]
        lappend unitc($kind) [list $ucx $ucy]
        lappend coreactive($row) $ucx
        set cx1 [expr {min($cx1, [dict get $t x1])}]
        set cx2 [expr {max($cx2, [dict get $b x2])}]
        if {$row == 2} { set ccy $ucy }
    }
    if {$active} {
        bar NG [expr {$yt + 0.14}] [expr {$yt + 0.44}] [expr {$xr - 0.6}]
        lane VBP [expr {$yt - 1.5}] $XB [tcl::mathfunc::max {*}[dict get $lanes VBP]]
        lane RSRC [expr {$yt - 5.5}] $XB [tcl::mathfunc::max {*}[dict get $lanes RSRC]]
    }
    ptap VSS [expr {$rail + $CPITCH}] $XE
}

# The smallest count over the active rows is written, because a row that
# lost its end finger leaves its outer unit with different neighbours.
set lows {}
set highs {}
foreach row [array names coreactive] {
    lassign [ends $coredummies($row) $coreactive($row)] low high
    lappend lows $low
    lappend highs $high
}
centroid array CORE [expr {($cx1 + $cx2) / 2.0}] $ccy $UPITCH \
    [tcl::mathfunc::min {*}$lows] [tcl::mathfunc::min {*}$highs] units
foreach kind {M1 M2} {
    set sx 0.0; set sy 0.0
    foreach p $unitc($kind) { set sx [expr {$sx + [lindex $p 0]}]; set sy [expr {$sy + [lindex $p 1]}] }
    set n [llength $unitc($kind)]
    centroid group CORE $kind [expr {$sx / $n}] [expr {$sy / $n}]
}

# ------------------------------------------------------------------------------
# pMOS mirror row
# ------------------------------------------------------------------------------
# MP1, MP2 and MPO as 5 um fingers in the order MP1 MP2 MPO MPO MP2 MP1,
# mirrored about the centre, with a dummy finger at each end.

set nwbot [expr {$RAIL2 + 5 * $CPITCH + 1.7}]
set p0 [expr {$nwbot + 0.6}]
ntap VDD $p0 $XE
set yb [expr {$p0 + 1.5}]
set yt [expr {$yb + 5.0}]
set PPITCH 7.0
set px0 [expr {$X0 + 1.0}]
set prow {PD1 MP1A MP2A MPOA MPOB MP2B MP1B PD2}
set drains {MP1A NG MP2A VBP MPOA OUTSRC MPOB OUTSRC MP2B VBP MP1B NG}
set plane {NG 2.5 OUTSRC 1.0}
set reach {}
set pdummies {}
foreach name $prow k {0 1 2 3 4 5 6 7} {
    set x [expr {$px0 + $k * $PPITCH}]
    if {[string match PD* $name]} {
        set d [mos $name sg13_lv_pmos 5 5 1 $x $yb 1]
        tieoff $d [expr {$p0 + 0.4}]
        lappend pdummies [dict get $d cx]
        continue
    }
    set d [mos $name sg13_lv_pmos 5 5 1 $x $yb]
    # left half keeps its drain on the inside, the right half is its mirror
    if {$k < 4} { set sx [strip $d 0]; set dx [strip $d 1] } else { set sx [strip $d 1]; set dx [strip $d 0] }
    stub $sx [expr {$p0 + 0.4}] [dict get $d s1]
    set net [dict get $drains $name]
    if {$net eq "VBP"} {
        stub $dx [dict get $d s2] [expr {$yt + 0.3}]
    } else {
        drop $dx [expr {$yb + 2.5}] [expr {$yb + [dict get $plane $net]}]
        dict lappend reach $net $dx
    }
    lappend pc([string range $name 0 end-1]) [dict get $d cx]
    lappend pactive [dict get $d cx]
}
bar VBP [expr {$yt + 0.14}] [expr {$yt + 0.44}] [expr {$px0 + 7 * $PPITCH - 0.6}]
dict for {net xs} $reach {
    lane $net [expr {$yb + [dict get $plane $net]}] $XB [tcl::mathfunc::max {*}$xs]
}
centroid array PMOS [expr {([lindex $pactive 0] + [lindex $pactive end]) / 2.0}] [expr {$yb + 2.5}] $PPITCH \
    {*}[ends $pdummies $pactive]
foreach g {MP1 MP2 MPO} {
    centroid group PMOS $g [expr {([lindex $pc($g) 0] + [lindex $pc($g) 1]) / 2.0}] [expr {$yb + 2.5}]
}

# ------------------------------------------------------------------------------
# Output cascode and its bias diode
# ------------------------------------------------------------------------------

set p1 [expr {$yt + 1.2}]
ntap VDD $p1 $XE
set top [expr {$p1 + 8.2}]
set mco [mos MCO sg13_lv_pmos 5 1 4 [expr {$X0 + 1.0}] [expr {$top - 5.0}]]
set mpc [mos MPC sg13_lv_pmos 0.3 10 1 [expr {$X0 + 10.0}] [expr {$top - 0.3}]]
set olanes {OUTSRC [expr {$p1 + 1.4}] IOUT [expr {$p1 + 2.1}] VBPC [expr {$p1 + 2.8}]}
set olanes [subst $olanes]
foreach k {0 2 4} { drop [strip $mco $k] [dict get $mco s1] [dict get $olanes OUTSRC] }
foreach k {1 3} { drop [strip $mco $k] [dict get $mco s1] [dict get $olanes IOUT] }
lane OUTSRC [dict get $olanes OUTSRC] $XB [strip $mco 4]
lane IOUT [dict get $olanes IOUT] $XB [strip $mco 3]
drop [strip $mpc 0] [dict get $mpc s1] [dict get $olanes VBPC]
lane VBPC [dict get $olanes VBPC] $XB [strip $mpc 0]
stub [strip $mpc 1] [expr {$p1 + 0.4}] [dict get $mpc s1]

# gates of both on one lane above
rect metal1 [expr {[strip $mco 0] + 0.21}] [dict get $mco g1] [expr {[strip $mco 4] - 0.21}] [dict get $mco g2]
set vlane [expr {$top + 1.0}]
drop [dict get $mco cx] [dict get $mco g1] $vlane
drop [dict get $mpc cx] [dict get $mpc g1] $vlane
lane VBPC $vlane $XB [dict get $mpc cx]

# ------------------------------------------------------------------------------
# Start-up pull-up
# ------------------------------------------------------------------------------
# The 150 um channel is drawn as three 50 um pieces in series, stacked
# and joined at alternate ends.

set p2 [expr {$vlane + 0.8}]
ntap VDD $p2 $XE
set ux [expr {$X0 + 2.0}]
set su {}
for {set k 0} {$k < 3} {incr k} {
    lappend su [mos MSU[expr {$k + 1}] sg13_lv_pmos 0.15 50 1 $ux [expr {$p2 + 1.7 + $k * 1.6}]]
}
lassign $su u1 u2 u3
# Strips of these narrow devices sit 0.11 um beside the gate contact, so a
# jog leaves each strip sideways at the strip's own height before it turns.
proc jog {x1 y1 x2 y2 out} {
    rect metal1 [expr {min($x1, $out) - 0.13}] [expr {$y1 - 0.08}] [expr {max($x1, $out) + 0.13}] [expr {$y1 + 0.08}]
    rect metal1 [expr {$out - 0.13}] [expr {min($y1, $y2) - 0.08}] [expr {$out + 0.13}] [expr {max($y1, $y2) + 0.08}]
    if {$x2 ne ""} {
        rect metal1 [expr {min($x2, $out) - 0.13}] [expr {$y2 - 0.08}] [expr {max($x2, $out) + 0.13}] [expr {$y2 + 0.08}]
    }
}
set sy1 [expr {[dict get $u1 yb] + 0.15}]
set sy2 [expr {[dict get $u2 yb] + 0.15}]
set sy3 [expr {[dict get $u3 yb] + 0.15}]
jog [strip $u1 1] $sy1 [strip $u2 1] $sy2 [expr {[strip $u1 1] + 0.8}]
jog [strip $u2 0] $sy2 [strip $u3 0] $sy3 [expr {[strip $u2 0] - 0.8}]
jog [strip $u1 0] $sy1 [strip $u1 0] [expr {$p2 + 0.4}] [expr {[strip $u1 0] - 0.8}]
set slane [expr {$sy3 + 1.6}]
jog [strip $u3 1] $sy3 "" [expr {$slane + 0.07}] [expr {[strip $u3 1] + 0.8}]
via [expr {[strip $u3 1] + 0.8}] $slane
lane START $slane $XB [expr {[strip $u3 1] + 0.8}]

# gates joined by one strap through the stack
set gx [dict get $u1 cx]
stub $gx [dict get $u1 g1] [expr {$slane + 0.85}]
via $gx [expr {$slane + 0.7}]
lane VSS [expr {$slane + 0.7}] $XB $gx

set nwtop [expr {$slane + 1.4}]
rect nwell [expr {$X0 - 1.2}] $nwbot [expr {$XE + 0.6}] $nwtop

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

set span {}
foreach f $feeds {
    lassign $f net y h
    set k [lsearch $trunks $net]
    if {$k < 0} { error "no trunk for $net" }
    set x [expr {$TRUNK0 + $k * $TRUNKP}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - $h / 2.0}] $XB [expr {$y + $h / 2.0}]
    via $x $y
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] lo hi
        dict set span $net [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    } else {
        dict set span $net [list $y $y]
    }
}
foreach net $trunks {
    set x [expr {$TRUNK0 + [lsearch $trunks $net] * $TRUNKP}]
    lassign [dict get $span $net] lo hi
    rect metal2 [expr {$x - 0.15}] [expr {$lo - 0.45}] [expr {$x + 0.15}] [expr {$hi + 0.45}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach net {VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 IOUT VBP VBPC} {
    set x [expr {$TRUNK0 + [lsearch $trunks $net] * $TRUNKP}]
    lassign [dict get $span $net] lo hi
    set y [expr {($lo + $hi) / 2.0}]
    box [snap [expr {$x - 0.15}]] [snap [expr {$y - 0.15}]] [snap [expr {$x + 0.15}]] [snap [expr {$y + 0.15}]]
    label $net c metal2
    port make
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_block $cell $centroids
quit -noprompt
