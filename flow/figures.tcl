# ======================================================================================================
# figures.tcl    slack and violations of the routed sequencer
# ======================================================================================================

set work    $::env(FLOW_WORK)
set results $work/results/ihp-sg13g2/sequencer/base
set reports $work/reports/ihp-sg13g2/sequencer/base
set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

proc needed {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    return $path
}

proc read_text {path} {
    set channel [open [needed $path] r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------------------------------
# Final database at both corners
# ------------------------------------------------------------------------------------------------------
define_corners slow fast
read_liberty -corner slow [needed $stdcell/sg13g2_stdcell_slow_1p08V_125C.lib]
read_liberty -corner fast [needed $stdcell/sg13g2_stdcell_fast_1p32V_m40C.lib]
read_db   [needed $results/6_final.odb]

# The flow extracts one RC corner, and both Liberty corners use it.
read_spef [needed $results/6_final.spef]

set ::clock_tree_built 1
source [needed flow/sequencer.sdc]

if {![design_is_routed]} {
    error "the sequencer has unrouted nets"
}

# ------------------------------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------------------------------
set figures {}
set setup   {}
set hold    {}
foreach corner {slow fast} {
    set setup_slack [worst_slack -max -corner $corner]
    set hold_slack  [worst_slack -min -corner $corner]

    # The timer gives a huge slack where nothing is constrained.
    if {abs($setup_slack) > 1e6 || abs($hold_slack) > 1e6} {
        error "no constrained path at the $corner corner"
    }
    lappend setup $setup_slack
    lappend hold  $hold_slack
    lappend figures [format "setup_slack_%s_ns = %.3f" $corner $setup_slack]
    lappend figures [format "hold_slack_%s_ns = %.3f"  $corner $hold_slack]

    report_checks -path_delay max -corner $corner
    report_checks -path_delay min -corner $corner
}

# ------------------------------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------------------------------
# The router's final report lists one entry for each violation, and is empty when it has none.
set routing [regexp -all -line {^violation type:} [read_text $reports/5_route_drc.rpt]]

set antenna [check_antennas]

set layout [read_text $work/drc.lyrdb]
if {![string match "*<report-database>*" $layout] || ![string match "*</report-database>*" $layout]} {
    error "unreadable DRC report $work/drc.lyrdb"
}
set drc [regexp -all {<item>} $layout]

# ------------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------------
lappend figures [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
lappend figures [format "hold_slack_ns = %.3f"  [tcl::mathfunc::min {*}$hold]]
lappend figures "routing_violations = $routing"
lappend figures "antenna_violations = $antenna"
lappend figures "drc_violations = $drc"
lappend figures "violations = [expr {$routing + $antenna + $drc}]"

set channel [open $work/figures.txt w]
puts $channel [join $figures "\n"]
close $channel
