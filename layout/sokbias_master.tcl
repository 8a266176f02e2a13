# ------------------------------------------------------------------------------
# sokbias_master.tcl   drawn layout of the master mirror and its legs
# ------------------------------------------------------------------------------
# Run by magic in batch from build/layout. Devices come from the kit's
# generators and every copy is placed with getcell. The matched devices
# stand as columns: each finger is turned upright with its cascode straight
# above it, so a column is one branch from the rail to its output. In the
# arrays Metal1 runs vertically and Metal2 lanes run horizontally. In the
# channels Metal2 trunks run vertically and Metal1 feeds horizontally.

set cell sokbias_master

# a layout left by an earlier run would be loaded and drawn over
file delete -force $cell.mag

# kit cells of the decode, kept as the kit drew them, found from the
# technology file so that the run needs no PDK_ROOT
set kit [file dirname [file dirname [file dirname [tech filename]]]]
gds readonly true
gds read $kit/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load $cell
box 0 0 0 0

# ------------------------------------------------------------------------------
# Unit counts
# ------------------------------------------------------------------------------
# Finger counts as in the schematic. The nMOS fingers are the 2u x 40u leg
# unit, and input units 1 to 3 and injector units 1 to 3 each add a series
# stack of three such fingers. The NL diode units are 2u x 20u pMOS.

set UNIT0   30
set UNITK   33
set INJ0    3
set INJK    3
set NDIODE  3
set LEGS    17
set PDIODE  5
set DUMMY   2

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] sokbias_draw.tcl]

# Column pitch of each array. A 2u x 40u leg finger is longer than twice the
# 20 um that any part of N+Activ may lie from a substrate tie, so a tap strip
# runs up every gap of the nMOS array; 3.2 um leaves room for it between one
# finger's gate contact strip and the next finger's gate. The pMOS array,
# tied through its well, keeps 3.0 um.
set pitch      {n 3.2 p 3.0}
set LANEP      0.6
set TRUNKP     0.8
set lanes      {}
set spans      {}
set centroids  {}

# horizontal Metal1 at y
proc bar {y x1 x2 {h 0.16}} {
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - $h / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $h / 2.0}]
}

# A lane is a horizontal Metal2 line, drawn at the end over the span of its
# hooks. A hook drops a via on it, a reach only extends it.
proc lane {key y} {
    global lanes
    dict set lanes $key [list $y {}]
}

proc reach {key x} {
    global lanes
    lassign [dict get $lanes $key] y xs
    dict set lanes $key [list $y [lappend xs $x]]
    return $y
}

proc hook {key x} {
    set y [reach $key $x]
    via $x $y
    return $y
}

proc laney {key} {
    global lanes
    return [lindex [dict get $lanes $key] 0]
}

proc haslane {key} {
    global lanes
    return [dict exists $lanes $key]
}

# vertical stub from a terminal to a lane, with its via
proc drop {key x y} {
    stub $x $y [laney $key]
    hook $key $x
}

# Metal1 feed from a lane end or a rail across the channel to its trunk
proc feed {net y x {h 0.3}} {
    global trunkx spans
    set xt [dict get $trunkx $net]
    rect metal1 [expr {min($x, $xt) - 0.15}] [expr {$y - $h / 2.0}] \
        [expr {max($x, $xt) + 0.15}] [expr {$y + $h / 2.0}]
    via $xt $y
    dict lappend spans $net $y
}

# port pad at the end of an output stub, large enough for the Metal2 area rule
proc pin {net x y} {
    via $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    box [snap [expr {$x - 0.2}]] [snap [expr {$y - 0.3}]] [snap [expr {$x + 0.2}]] [snap [expr {$y + 0.3}]]
    label $net c metal2
    port make
}

# Substrate and well taps. The contact strip is drawn inside the diffusion,
# because magic cuts contacts right up to the edge of a contact area.
proc ptap {x1 y x2 {h 0.5}} {
    rect psd $x1 $y $x2 [expr {$y + $h}]
    rect psc [expr {$x1 + 0.17}] [expr {$y + $h / 2.0 - 0.08}] [expr {$x2 - 0.17}] [expr {$y + $h / 2.0 + 0.08}]
    rect metal1 $x1 $y $x2 [expr {$y + $h}]
}

proc ntap {x1 y x2 {h 0.8}} {
    rect nsd $x1 $y $x2 [expr {$y + $h}]
    rect nsc [expr {$x1 + 0.17}] [expr {$y + $h / 2.0 - 0.08}] [expr {$x2 - 0.17}] [expr {$y + $h / 2.0 + 0.08}]
    rect metal1 $x1 $y $x2 [expr {$y + $h}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Calling the generator again for a device that it has drawn before fails
# after a while, so each kind is generated once and every copy is a
# getcell. Terminal offsets are read once from a probe copy. Orientation 90
# stands a device upright, gate contact on the right, S at the bottom and D
# at the top. Orientation 0 keeps D on the left and S on the right.

set KINDS {
    nleg   {sg13_lv_nmos  2    40   90}
    ncas   {sg13_lv_nmos  0.4  20   90}
    pleg   {sg13_lv_pmos  2    20   90}
    pcas   {sg13_lv_pmos  2    2    90}
    pbias  {sg13_lv_pmos  1    20   90}
    nsw    {sg13_lv_nmos  0.3  1    0}
    nen    {sg13_lv_nmos  1    0.5  0}
    pdio   {sg13_lv_pmos  4    10   0}
    pup    {sg13_lv_pmos  0.5  0.5  0}
}
set kinds {}

foreach {kind spec} $KINDS {
    lassign $spec type w l orient
    dict set kinds $kind [probe $kind $type $w $l $orient]
}

proc offset {kind t axis} {
    global kinds
    return [lindex [dict get $kinds $kind offsets $t] [expr {$axis eq "x" ? 0 : 1}]]
}

# upright dummy: one Metal1 plate over both strips and the gate contact,
# with a stub down to y
proc tieoff {d y} {
    rect metal1 [expr {[tx $d S] - 0.13}] [expr {[ty $d S] - 0.13}] \
        [expr {[tx $d G] + 0.08}] [expr {[ty $d D] + 0.13}]
    stub [tx $d S] $y [ty $d S]
}

# ------------------------------------------------------------------------------
# Common-centroid order
# ------------------------------------------------------------------------------
# Every group is split into mirrored pairs about the centre of its array.
# What is left over (the odd finger of an odd count, the middle finger of a
# 3-stack) is a single, and the singles take the middle columns in order of
# priority. A single with a reference goes where it best cancels the offset
# of that finger, so that a unit and its own stack share the centre. The
# pairs follow, each group spread evenly from the middle to the ends.
# A group is {pairs singles}, a pair {left right} and a single {priority
# finger reference}. Returns the fingers in column order.

proc arrange {groups} {
    set singles {}
    set tokens {}
    foreach g $groups {
        lassign $g pairs ones
        lappend singles {*}$ones
        set n [llength $pairs]
        for {set j 0} {$j < $n} {incr j} {
            lappend tokens [list [expr {($j + 0.5) / $n}] [llength $tokens] [lindex $pairs $j]]
        }
    }
    set nsingle [llength $singles]
    set total [expr {$nsingle + 2 * [llength $tokens]}]

    # slots in half columns from the centre, innermost first
    set free {}
    set k [expr {$total % 2 ? 0 : 1}]
    while {[llength $free] < $nsingle} {
        if {$k == 0} { lappend free 0 } else { lappend free $k -$k }
        incr k 2
    }
    set free [lrange $free 0 [expr {$nsingle - 1}]]
    set slot {}
    set edge [expr {$total % 2 ? 0 : -1}]
    foreach s [lsort -integer -index 0 $singles] {
        lassign $s priority finger ref
        set target [expr {$ref eq "" ? 0 : -[dict get $slot $ref]}]
        set best [lindex $free 0]
        foreach q $free {
            if {abs($q - $target) < abs($best - $target)} { set best $q }
        }
        dict set slot $finger $best
        set free [lsearch -all -inline -not -exact $free $best]
        set edge [expr {max($edge, abs($best))}]
    }
    foreach t [lsort -real -index 0 [lsort -integer -index 1 $tokens]] {
        lassign [lindex $t 2] left right
        incr edge 2
        dict set slot $left -$edge
        dict set slot $right $edge
    }
    set order [lrepeat $total ""]
    dict for {finger q} $slot {
        lset order [expr {($total - 1 + $q) / 2}] $finger
    }
    return $order
}

proc halves {names} {
    set pairs {}
    foreach {a b} $names {
        if {$b ne ""} { lappend pairs [list $a $b] }
    }
    return $pairs
}

# ------------------------------------------------------------------------------
# Column arrays
# ------------------------------------------------------------------------------
# A finger is {group, net of its lower strip, net of its upper strip, its
# cascode, net of the cascode's upper strip}. A finger with no cascode (a
# stack finger) gets a dummy one. Dummy columns at the ends are tied to the
# supply, and their stubs join the rail to the supply lane above the gap.
# Lanes of an array are keyed side:region:net, the regions being low (under
# the fingers), gate, gap (between fingers and cascodes) and top.

set fingers {}
proc finger {name group low high cascode out} {
    global fingers
    dict set fingers $name [list $group $low $high $cascode $out]
    return $name
}

proc columns {side order x0 yb yc kinds supply rail gates porty} {
    global pitch DUMMY fingers
    set P [dict get $pitch $side]
    lassign $kinds kb kc
    lassign $gates gb gc
    set n [expr {[llength $order] + 2 * $DUMMY}]
    set xs {}
    for {set col 0} {$col < $n} {incr col} {
        set name ""
        if {$col >= $DUMMY && $col < $n - $DUMMY} { set name [lindex $order [expr {$col - $DUMMY}]] }
        set dummy D[string toupper $side]
        set b [place $kb [expr {$name eq "" ? "${dummy}B$col" : $name}] [expr {$x0 + $col * $P}] $yb]
        set x [tx $b S]
        set c [place $kc ${dummy}C$col [expr {$x - [offset $kc S x]}] $yc]
        if {$name eq ""} {
            tieoff $b $rail
            tieoff $c [ty $b D]
            hook $side:gap:$supply $x
            dict lappend xs dummy $x
            continue
        }
        lassign [dict get $fingers $name] group low high cascode out
        dict lappend xs $group $x

        # lower strip to the rail or to its stack lane, gate to the gate lane
        if {$low eq $supply} { stub $x $rail [ty $b S] } else { drop $side:low:$low $x [ty $b S] }
        hook $side:gate:$gb [tx $b G]

        # upper strip to the cascode, or to its lane under a dummy cascode
        if {$cascode eq ""} {
            drop $side:gap:$high $x [ty $b D]
            tieoff $c [laney $side:gap:$supply]
            hook $side:gap:$supply $x
            continue
        }
        select cell ${dummy}C$col
        identify $cascode
        dict lappend xs cascode:$group $x
        stub $x [ty $b D] [ty $c S]
        if {[haslane $side:gap:$high]} { hook $side:gap:$high $x }
        hook $side:gate:$gc [tx $c G]

        # cascode output to its lane or up to its port
        if {[haslane $side:top:$out]} {
            drop $side:top:$out $x [ty $c D]
        } else {
            stub $x [ty $c D] $porty
            pin $out $x $porty
        }
    }
    return $xs
}

# taps between all columns of an array, under its supply lane
proc gaptaps {side x0 n kind supply} {
    global pitch
    set P [dict get $pitch $side]
    set y [laney $side:gap:$supply]
    for {set col 0} {$col < $n - 1} {incr col} {
        set x [expr {$x0 + $col * $P + [offset $kind S x] + $P / 2.0}]
        if {$supply eq "VSS"} {
            ptap [expr {$x - 0.93}] [expr {$y - 0.25}] [expr {$x + 0.93}]
        } else {
            ntap [expr {$x - 0.93}] [expr {$y - 0.4}] [expr {$x + 0.93}]
        }
        hook $side:gap:$supply $x
    }
}

# A substrate tap strip up every gap of an nMOS array, from the rail tap to
# the top of the cascodes, so that no part of a finger lies more than
# 20 um from a tie. Its centre stands 0.45 um right of the gate contact:
# 0.27 um of Metal1 from the gate contacts, and its pSD 0.35 um from the next
# finger's gate (pSD.j asks 0.30 um).
proc striptaps {x0 n kind y1 y2} {
    global pitch
    set P [dict get $pitch n]
    for {set col 0} {$col < $n - 1} {incr col} {
        set x [expr {$x0 + $col * $P + [offset $kind G x] + 0.45}]
        rect psd [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        rect psc [expr {$x - 0.08}] [expr {$y1 + 0.17}] [expr {$x + 0.08}] [expr {$y2 - 0.17}]
        rect metal1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# Array centre over the active columns, the dummy columns placed at its
# ends, and the centroid of each group. A stack finger under a dummy
# cascode is an active column.
proc centroids {name side xs first n y groups} {
    global pitch DUMMY centroids
    set P [dict get $pitch $side]
    set x1 [expr {$first + $DUMMY * $P}]
    set x2 [expr {$first + ($n - $DUMMY - 1) * $P}]
    set active {}
    set dummies {}
    dict for {key values} $xs {
        if {$key eq "dummy"} { set dummies $values } else { lappend active {*}$values }
    }
    lappend centroids [list array $name [expr {($x1 + $x2) / 2.0}] $y $P {*}[ends $dummies $active]]
    foreach {group key} $groups {
        lappend centroids [list group $name $group [mean [dict get $xs $key]] $y]
    }
}

# ------------------------------------------------------------------------------
# nMOS groups
# ------------------------------------------------------------------------------
# Singles are placed by priority. The injector units come first, because
# their 3-finger cascode groups have the least room, then the input units.
# The NL branch and MNB need no centroid of their own.

proc unit {group bank k count mid out priority {chain {}}} {
    set mains {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend mains [finger MN$bank${k}_$i $group VSS $mid MC$bank${k}_$i $out]
    }
    set pairs [halves $mains]
    set ones {}
    set ref ""
    if {$count % 2} {
        set ref [lindex $mains end]
        lappend ones [list $priority $ref ""]
    }
    if {$chain ne ""} {
        lassign $chain t u
        set a [finger MT${bank}A$k $group $t $mid "" ""]
        set b [finger MT${bank}B$k $group $t $u "" ""]
        set c [finger MT${bank}C$k $group VSS $u "" ""]
        set pairs [linsert $pairs 0 [list $a $c]]
        lappend ones [list [expr {$priority + 1}] $b $ref]
    }
    return [list $pairs $ones]
}

set ngroups [list [unit unit0 I 0 $UNIT0 vgn ic0 3] [unit inj0 J 0 $INJ0 jd0 jc0 1]]
for {set k 1} {$k <= 3} {incr k} {
    lappend ngroups [unit unit$k I $k $UNITK id$k ic$k 3 [list it$k iu$k]]
    lappend ngroups [unit inj$k J $k $INJK jd$k jc$k 1 [list jt$k ju$k]]
}

set mains {}
for {set i 0} {$i < $NDIODE} {incr i} { lappend mains [finger MND$i nd VSS dd$i MCD$i vgp] }
set ones [list [list 5 [finger MNB nb VSS bd MCB vcp] ""]]
if {$NDIODE % 2} { lappend ones [list 5 [lindex $mains end] ""] }
lappend ngroups [list [halves $mains] $ones]

# PS and PL of one pixel stand mirrored, PS on alternate sides
set pairs {}
for {set i 0} {$i < $LEGS} {incr i} {
    set s [finger MNS$i leg VSS sm$i MCS$i "PS\[$i\]"]
    set l [finger MNL$i leg VSS lm$i MCL$i "PL\[$i\]"]
    lappend pairs [expr {$i % 2 ? [list $s $l] : [list $l $s]}]
}
lappend ngroups [list $pairs {}]

set norder [arrange $ngroups]
set ncols [expr {[llength $norder] + 2 * $DUMMY}]

# ------------------------------------------------------------------------------
# pMOS groups
# ------------------------------------------------------------------------------

set mains {}
for {set i 0} {$i < $PDIODE} {incr i} { lappend mains [finger MPD$i diode VDD pds MPDC_$i vgp] }
set ones {}
if {$PDIODE % 2} { lappend ones [list 1 [lindex $mains end] ""] }
set pgroups [list [list [halves $mains] $ones]]
set mains {}
for {set i 0} {$i < $LEGS} {incr i} { lappend mains [finger MPN$i leg VDD nm$i MPC$i "NL\[$i\]"] }
set ones {}
if {$LEGS % 2} { lappend ones [list 5 [lindex $mains end] ""] }
lappend pgroups [list [halves $mains] $ones]

set porder [arrange $pgroups]
set pcols [expr {[llength $porder] + 2 * $DUMMY}]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Left to right: the switch and decode rows, the left channel, the nMOS
# array, the right channel and the pMOS array. A VDD bar runs under
# everything, the substrate rail of the nMOS array above it.

set trunks {VDD VSS DSET1 DSET0 INJ_EN VBPI en1 en2 en3 jc
            IIN ic0 ic1 ic2 ic3 jc0 jc1 jc2 jc3}
set SX  2.0
set XL  17.0
set trunkx {}
foreach net $trunks {
    dict set trunkx $net [expr {$XL + 0.8 + [dict size $trunkx] * $TRUNKP}]
}
set XR  [expr {$XL + 0.8 + [llength $trunks] * $TRUNKP}]
set X0  [expr {$XR + 2.0}]
set X1  [expr {$X0 + $ncols * [dict get $pitch n]}]
set XP0 [expr {$X1 + 5.0}]
set XPE [expr {$XP0 + ($pcols + 1) * [dict get $pitch p]}]

set RAIL  1.45
set PRAIL 1.6
set YB    6.3
set YBP   3.0

# nMOS lanes, bottom to top
set k 0
foreach net {it1 it2 it3 jt1 jt2 jt3} {
    lane n:low:$net [expr {2.5 + $k * $LANEP}]
    incr k
}
lane n:gate:vgn [expr {$YB + [offset nleg G y]}]
set k 0
foreach net {vgn id1 id2 id3 jd0 jd1 jd2 jd3 iu1 iu2 iu3 ju1 ju2 ju3 VSS} {
    lane n:gap:$net [expr {$YB + [size nleg h] + 0.8 + $k * $LANEP}]
    incr k
}
set YC [expr {[laney n:gap:VSS] + 0.9}]
lane n:gate:IIN [expr {$YC + [offset ncas G y]}]
set k 0
foreach net {ic0 ic1 ic2 ic3 jc0 jc1 jc2 jc3 vgp vcp} {
    lane n:top:$net [expr {$YC + [size ncas h] + 0.8 + $k * $LANEP}]
    incr k
}
set PORTY [expr {[laney n:top:vcp] + 1.2}]

# pMOS lanes, bottom to top
lane p:gate:vgp [expr {$YBP + [offset pleg G y]}]
lane p:gap:pds  [expr {$YBP + [size pleg h] + 0.8}]
lane p:gap:VDD  [expr {[laney p:gap:pds] + $LANEP}]
set YCP [expr {[laney p:gap:VDD] + 0.9}]
lane p:gate:vcp [expr {$YCP + [offset pcas G y]}]
lane p:top:vgp  [expr {$YCP + [size pcas h] + 0.8}]
set PPORTY [expr {[laney p:top:vgp] + 1.2}]

# supply bar and rails
rect metal1 $XR 0.0 [expr {$XP0 - 0.6}] 0.6
ptap [expr {$X0 - 0.5}] 1.2 [expr {$X1 + 0.3}]
rect metal1 $XR 1.2 [expr {$X1 + 0.3}] 1.7
ntap [expr {$XP0 - 0.6}] 1.2 [expr {$XPE + 0.6}]
rect metal1 [expr {$XP0 - 0.6}] 0.0 [expr {$XPE + 0.6}] 2.0

# ------------------------------------------------------------------------------
# nMOS array
# ------------------------------------------------------------------------------
# Matching: the input units, injector units and legs are all built of the
# same finger in one row. Each unit is split into mirrored pairs about the
# centre column, so all units share one centroid, the legs are spread
# between them, and two dummy columns stand at each end. The cascodes stand
# in the same order straight above, so each cascode group shares the
# centroid of its unit.

set nx [columns n $norder $X0 $YB $YC {nleg ncas} VSS $RAIL {vgn IIN} $PORTY]

# taps between the legs and the cascodes join the VSS lane, and tap strips
# up the gaps join them to the rail
gaptaps n $X0 $ncols nleg VSS
striptaps $X0 $ncols nleg 1.2 [expr {$YC + [size ncas h]}]

# the bottom gate line joins the diode node of unit 0 at the left end
set xv [expr {$X0 - 1.0}]
stub $xv [laney n:gate:vgn] [laney n:gap:vgn]
hook n:gate:vgn $xv
hook n:gap:vgn $xv

set groups {}
foreach g {unit0 unit1 unit2 unit3 inj0 inj1 inj2 inj3} { lappend groups $g $g }
centroids NMOS n $nx [expr {$X0 + [offset nleg S x]}] $ncols [laney n:gate:vgn] $groups
set groups {}
foreach g {unit0 unit1 unit2 unit3 inj0 inj1 inj2 inj3} { lappend groups $g cascode:$g }
centroids NCAS n $nx [expr {$X0 + [offset nleg S x]}] $ncols [laney n:gate:IIN] $groups

# ------------------------------------------------------------------------------
# pMOS array
# ------------------------------------------------------------------------------
# Matching: the NL diode units and the NL legs share one row, the diode
# units mirrored about its centre, with two dummy columns at each end. Their
# cascodes stand above them in the same order.

set px [columns p $porder $XP0 $YBP $YCP {pleg pcas} VDD $PRAIL {vgp vcp} $PPORTY]
gaptaps p $XP0 [expr {$pcols + 1}] pleg VDD
rect nwell [expr {$XP0 - 1.2}] 0.7 [expr {$XPE + 1.2}] [expr {$YCP + [size pbias h] + 0.6}]
centroids PMOS p $px [expr {$XP0 + [offset pleg S x]}] $pcols [laney p:gate:vgp] {diode diode}

# The cascode bias diode MPB stands beside the row, outside the matched
# part, its drain strapped to its gate on the vcp line.
set x [expr {$XP0 + $pcols * [dict get $pitch p] + [offset pleg S x]}]
set d [place pbias MPB [expr {$x - [offset pbias S x]}] $YCP]
drop p:gap:VDD [tx $d S] [ty $d S]
hook p:gate:vcp [tx $d G]
rect metal1 [tx $d D] [expr {[ty $d D] - 0.4}] [expr {[tx $d G] + 0.08}] [expr {[ty $d D] + 0.13}]

# MPB reaches more than 20 um above the gap taps, so a well tap runs up
# beside it and down to the rail.
set xt [expr {[dict get $d x] + [size pbias w] + 0.6}]
set yt [expr {$YCP + [size pbias h]}]
rect nsd $xt $YCP [expr {$xt + 0.8}] $yt
rect nsc [expr {$xt + 0.32}] [expr {$YCP + 0.17}] [expr {$xt + 0.48}] [expr {$yt - 0.17}]
rect metal1 $xt 0.0 [expr {$xt + 0.8}] $yt

# ------------------------------------------------------------------------------
# Right channel
# ------------------------------------------------------------------------------
# vgp and vcp run from the nMOS cascode tops down to the pMOS gates.

set rtrunk [dict create vgp [expr {$X1 + 1.3}] vcp [expr {$X1 + 2.1}]]
set rspan {}
foreach {key net xe} [list n:top:vgp vgp [expr {$X1 + 0.5}] n:top:vcp vcp [expr {$X1 + 0.5}] \
                           p:gate:vgp vgp [expr {$X1 + 2.9}] p:top:vgp vgp [expr {$X1 + 2.9}] \
                           p:gate:vcp vcp [expr {$X1 + 2.9}]] {
    set y [hook $key $xe]
    set xt [dict get $rtrunk $net]
    bar $y $xe $xt 0.3
    via $xt $y
    dict lappend rspan $net $y
}
dict for {net ys} $rspan {
    set xt [dict get $rtrunk $net]
    rect metal2 [expr {$xt - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$xt + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# ------------------------------------------------------------------------------
# Input and injector switches
# ------------------------------------------------------------------------------
# Each row is one series pair A and B with a common gate: the outer strips
# on two lanes below, the gate on a lane above. MEJ stands alone in the
# last row.

ptap [expr {$SX - 1.0}] 3.0 $XL
feed VSS 3.25 $XL 0.5
set rows {
    MSW0A  MSW0B  IIN  ic0   VDD
    MSWA1  MSWB1  IIN  ic1   en1
    MSWA2  MSWB2  IIN  ic2   en2
    MSWA3  MSWB3  IIN  ic3   en3
    MSJ0A  MSJ0B  jc   jc0   VDD
    MSJA1  MSJB1  jc   jc1   en1
    MSJA2  MSJB2  jc   jc2   en2
    MSJA3  MSJB3  jc   jc3   en3
    MEJ    ""     jc   VBPI  INJ_EN
}
set yr 4.2
foreach {a b outer inner gate} $rows {
    lane s:$a:outer [expr {$yr + 0.3}]
    lane s:$a:inner [expr {$yr + 0.9}]
    lane s:$a:gate  [expr {$yr + 3.0}]
    set y [expr {$yr + 1.5}]
    if {$b eq ""} {
        set da [place nen $a $SX $y]
        set db $da
        set gx [tx $da G]
    } else {
        set da [place nsw $a $SX $y]
        set db [place nsw $b [expr {$SX + [size nsw w] + 0.6}] $y]
        bar [ty $da S] [tx $da S] [tx $db D]
        bar [ty $da G] [tx $da G] [tx $db G]
        set gx [expr {([tx $da G] + [tx $db G]) / 2.0}]
    }
    drop s:$a:outer [tx $da D] [ty $da D]
    drop s:$a:inner [tx $db S] [ty $db S]
    drop s:$a:gate $gx [ty $da G]
    foreach key {outer inner gate} net [list $outer $inner $gate] {
        feed $net [hook s:$a:$key $XL] $XL
    }
    set yr [expr {$yr + 3.6}]
}

# ------------------------------------------------------------------------------
# Delay-setting decode
# ------------------------------------------------------------------------------
# The kit's own cells, abutted on their rails. Their pins are reached by
# Via1 on the pin shapes and leave on Metal2, the low pins downwards and the
# others upwards. The rightmost pin takes the lane nearest the cells, so
# that no Metal2 stub crosses another pin's lane.

set SY 40.0
foreach {inst master dx} {x1 sg13g2_or2_1 0.0 x2 sg13g2_buf_1 2.4 x3 sg13g2_and2_1 4.32} {
    box 0 0 0 0
    getcell $master child 0 0 parent [expr {$SX + $dx}] $SY
    identify $inst
}
set xe [expr {$SX + 6.72}]
rect metal1 $xe [expr {$SY - 0.22}] $XL [expr {$SY + 0.22}]
rect metal1 $xe [expr {$SY + 3.56}] $XL [expr {$SY + 4.0}]
feed VSS $SY $XL 0.44
feed VDD [expr {$SY + 3.78}] $XL 0.44

# pin, its centre from the cell row origin, its net, its lane
set pins {
    x3.X   6.345  2.65   en3    1
    x3.B   5.295  1.65   DSET0  2
    x2.X   3.85   2.6    en2    3
    x2.A   2.88   2.095  DSET1  4
    x1.X   1.975  2.81   en1    5
    x1.B   0.96   2.45   DSET0  6
    x3.A   4.76   0.68   DSET1  -1
    x1.A   1.05   1.765  DSET1  -2
}
foreach {pin dx dy net k} $pins {
    set x [expr {$SX + $dx}]
    set y [expr {$SY + $dy}]
    set yl [expr {$k > 0 ? $SY + 4.2 + $k * $LANEP : $SY - 0.8 + $k * $LANEP}]
    via $x $y
    rect metal2 [expr {$x - 0.15}] [expr {min($y, $yl) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yl) + 0.15}]
    lane d:$pin $yl
    reach d:$pin $x
    feed $net [hook d:$pin $XL] $XL
}

# ------------------------------------------------------------------------------
# Injector line pull-up and diode
# ------------------------------------------------------------------------------

set yr 49.5
ntap [expr {$SX - 0.5}] $yr [expr {$SX + 14.0}]
rect metal1 [expr {$SX + 14.0}] $yr $XL [expr {$yr + 0.8}]
feed VDD [expr {$yr + 0.4}] $XL 0.8
lane j:VBPI [expr {$yr + 1.5}]
set dj [place pdio MPJ $SX [expr {$yr + 2.2}]]
set du [place pup MPU [expr {$SX + 12.0}] [expr {$yr + 2.2}]]
set ytop [expr {$yr + 2.2 + [size pdio h]}]
lane j:INJ_EN [expr {$ytop + 0.6}]
lane j:gate   [expr {$ytop + 1.2}]
foreach d [list $dj $du] {
    stub [tx $d D] [expr {$yr + 0.4}] [ty $d D]
    drop j:VBPI [tx $d S] [ty $d S]
}
drop j:gate [tx $dj G] [ty $dj G]
drop j:INJ_EN [tx $du G] [ty $du G]
foreach key {j:VBPI j:INJ_EN j:gate} net {VBPI INJ_EN VBPI} {
    feed $net [hook $key $XL] $XL
}
rect nwell [expr {$SX - 1.0}] [expr {$yr - 0.4}] [expr {$SX + 14.5}] [expr {$ytop + 0.3}]

# ------------------------------------------------------------------------------
# Left channel
# ------------------------------------------------------------------------------

feed VDD 0.3 $XR 0.6
feed VSS $RAIL $XR 0.5
foreach net {IIN ic0 ic1 ic2 ic3 jc0 jc1 jc2 jc3} {
    set key [expr {$net eq "IIN" ? "n:gate:IIN" : "n:top:$net"}]
    feed $net [hook $key $XR] $XR
}
dict for {net ys} $spans {
    set xt [dict get $trunkx $net]
    rect metal2 [expr {$xt - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.45}] \
        [expr {$xt + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.45}]
}

# ------------------------------------------------------------------------------
# Lanes and ports
# ------------------------------------------------------------------------------

dict for {key item} $lanes {
    lassign $item y xs
    if {[llength $xs] < 2} { error "lane $key has [llength $xs] hook" }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}

foreach net {VDD VSS IIN DSET1 DSET0 INJ_EN VBPI} {
    set ys [dict get $spans $net]
    set x [dict get $trunkx $net]
    set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    box [snap [expr {$x - 0.15}]] [snap [expr {$y - 0.15}]] [snap [expr {$x + 0.15}]] [snap [expr {$y + 0.15}]]
    label $net c metal2
    port make
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_block $cell $centroids
quit -noprompt
