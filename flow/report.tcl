# ------------------------------------------------------------------------------
# report.tcl   slack and route figures of the routed sequencer
# ------------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

foreach name {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists $results/$name]} {
        error "missing $results/$name"
    }
}

# ------------------------------------------------------------------------------
# Design and corners
# ------------------------------------------------------------------------------

define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
    read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
    read_liberty -corner fast $library
}

read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# The figures must carry the 5% derate of the SDC, so a final SDC without it
# stops the reading.
set sdc [open $results/6_final.sdc]
set sdc_text [read $sdc]
close $sdc
foreach edge {early late} {
    if {![regexp -line "^set_timing_derate .*-$edge" $sdc_text]} {
        error "6_final.sdc has no $edge derate"
    }
}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
# A corner with no timed path gives a huge slack, which is refused as a
# figure.

proc worst_slack {corner check} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene [sta::find_scene $corner] $check]]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no timed $check path at the $corner corner"
    }
    return $slack
}

proc print_figure {name value} {
    puts [format "%-28s = %s" $name $value]
}

foreach corner {slow fast} {
    set setup($corner) [worst_slack $corner max]
    set hold($corner)  [worst_slack $corner min]
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 3
check_setup -verbose

# same paths without the derate, for comparison only
unset_timing_derate
foreach corner {slow fast} {
    print_figure setup_${corner}_no_derate_ns [format %.4f [worst_slack $corner max]]
    print_figure hold_${corner}_no_derate_ns  [format %.4f [worst_slack $corner min]]
}

foreach corner {slow fast} {
    print_figure setup_${corner}_ns [format %.4f $setup($corner)]
    print_figure hold_${corner}_ns  [format %.4f $hold($corner)]
    print_figure slack_${corner}_ns [format %.4f [expr {min($setup($corner), $hold($corner))}]]
}

# ------------------------------------------------------------------------------
# Route
# ------------------------------------------------------------------------------
# The detailed router keeps its last pass as the marker category DRC. Its
# intermediate passes have categories of their own and are not counted.

set block [ord::get_db_block]
set violations ""
foreach category [$block getMarkerCategories] {
    if {[$category getName] eq "DRC"} {
        set violations [$category getMarkerCount]
    }
}
if {$violations eq ""} {
    error "6_final.odb has no DRC marker category"
}

# The router's report must agree with the markers.
set report_file $reports/5_route_drc.rpt
if {![file exists $report_file]} {
    error "missing $report_file"
}
set report [open $report_file]
set reported [regexp -all -line {^violation type:} [read $report]]
close $report
if {$reported != $violations} {
    error "5_route_drc.rpt lists $reported violations, the markers $violations"
}
print_figure route_violations $violations

# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------

set micron [$block getDbUnitsPerMicron]
set die    [$block getDieArea]
set core   [$block getCoreArea]
set cells 0
set area  0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
print_figure die_width_um  [format %.2f [expr {double([$die dx]) / $micron}]]
print_figure die_height_um [format %.2f [expr {double([$die dy]) / $micron}]]
print_figure core_width_um  [format %.2f [expr {double([$core dx]) / $micron}]]
print_figure core_height_um [format %.2f [expr {double([$core dy]) / $micron}]]
print_figure cells         $cells
print_figure cell_area_um2 [format %.1f $area]
