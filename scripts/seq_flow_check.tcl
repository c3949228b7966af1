# ------------------------------------------------------------------------------
# seq_flow_check.tcl    figures of the routed sequencer, in openroad
# ------------------------------------------------------------------------------

foreach name {SEQ_FLOW_PART SEQ_FLOW_RESULTS SEQ_FLOW_REPORT} {
    if {![info exists ::env($name)]} { error "$name is not set" }
}
set part    $::env(SEQ_FLOW_PART)
set results $::env(SEQ_FLOW_RESULTS)
set lines   [list [format "%-16s %s" part $part]]

proc record {key value} {
    lappend ::lines [format "%-16s %s" $key $value]
}

# ------------------------------------------------------------------------------
# Layout: routing markers, antennas, supplies and the clock gate
# ------------------------------------------------------------------------------

if {$part eq "layout"} {
    read_db $results/6_final.odb
    set block [ord::get_db_block]

    set category [$block findMarkerCategory DRC]
    if {$category eq "NULL"} { error "6_final.odb holds no DRC markers from detailed routing" }
    set gate [$block findInst clock_gate]
    if {$gate eq "NULL"} { error "6_final.odb has no instance clock_gate" }

    # Supply pins left off the grid
    set open_supplies 0
    foreach inst [$block getInsts] {
        foreach pin [$inst getITerms] {
            if {[[$pin getMTerm] getSigType] in {POWER GROUND} && [$pin getNet] eq "NULL"} {
                incr open_supplies
            }
        }
    }

    record clock_gate    [[$gate getMaster] getName]
    record drc_markers   [$category getMarkerCount]
    record antenna_nets  [check_antennas]
    record open_supplies $open_supplies

# ------------------------------------------------------------------------------
# One corner: electrical rules and slack on the extracted parasitics
# ------------------------------------------------------------------------------

} elseif {$part in {slow fast}} {
    foreach name {SEQ_FLOW_LIB SEQ_FLOW_SDC} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    read_liberty $::env(SEQ_FLOW_LIB)
    read_db      $results/6_final.odb
    read_spef    $results/6_final.spef

    # The port budgets take the built tree's mean arrival.
    set ::clock_tree_built 1
    read_sdc $::env(SEQ_FLOW_SDC)
    set_propagated_clock [all_clocks]
    check_setup -verbose

    # This OpenSTA crashes in the fanout count until a fanout report has run,
    # so the report comes first.
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    record max_slew        [sta::max_slew_violation_count]
    record max_capacitance [sta::max_capacitance_violation_count]
    record max_fanout      [sta::max_fanout_violation_count]

    report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap fanout}
    # A side with no constrained path reports an infinite slack.
    foreach {key side} {setup_ns max hold_ns min} {
        set slack [sta::worst_slack_cmd $side]
        if {$slack > 1e-3} { error "no constrained $side path" }
        record $key [format %.4f [expr {$slack * 1e9}]]
    }

} else {
    error "unknown part $part"
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

lappend lines end
set channel [open $::env(SEQ_FLOW_REPORT) w]
puts $channel [join $lines "\n"]
close $channel
