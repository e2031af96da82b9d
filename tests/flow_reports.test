package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases flow]
source [file join $root flow reports.tcl]

proc case_text {name} {
    global cases
    return [flowreport::read_text [file join $cases $name]]
}

proc slack_of {name} {
    return [flowreport::slack [case_text $name]]
}

test slack-1 {setup slack of a report from sta} -body {
    slack_of setup_slow.rpt
} -result 76.989

test slack-2 {hold slack of a report from sta} -body {
    slack_of hold_slow.rpt
} -result 0.689

test slack-3 {a violated path keeps its sign} -body {
    slack_of hold_violated.rpt
} -result -0.123

test slack-4 {the worst of two paths, in both orders} -body {
    list [slack_of two_paths_worst_last.rpt] [slack_of two_paths_worst_first.rpt]
} -result {12.500 12.500}

test slack-5 {a report without paths fails} -body {
    slack_of no_paths.rpt
} -returnCodes error -match glob -result {no slack*}

test slack-6 {a slack that is not a number fails} -body {
    slack_of garbled_slack.rpt
} -returnCodes error -match glob -result {*76.9.89*}

test slack-7 {a negative slack marked as met fails} -body {
    slack_of sign_mismatch.rpt
} -returnCodes error -match glob -result {slack -0.250 marked MET}

test slack-8 {a missing report fails} -body {
    slack_of nothing_here.rpt
} -returnCodes error -match glob -result {no report*}

test slack-9 {an empty report fails} -body {
    flowreport::slack ""
} -returnCodes error -match glob -result {no slack*}

test worst-1 {the lower of two corners, in both orders} -body {
    list [flowreport::worst {0.689 0.412}] [flowreport::worst {0.412 0.689}] [flowreport::worst {-0.1 2.0}]
} -result {0.412 0.412 -0.1}

test worst-2 {an unread corner fails} -body {
    flowreport::worst {0.689 {}}
} -returnCodes error -match glob -result {*not a number*}

test worst-3 {no corner fails} -body {
    flowreport::worst {}
} -returnCodes error -result {no slack to compare}

test route-1 {eight violations listed and counted} -body {
    flowreport::route_violations [case_text route_drc_eight.rpt] [case_text route_eight.log]
} -result 8

test route-2 {a clean route, the router's last count being zero} -body {
    flowreport::route_violations "" [case_text route_clean.log]
} -result 0

test route-3 {an empty report against a log that counts eight fails} -body {
    flowreport::route_violations "" [case_text route_eight.log]
} -returnCodes error -match glob -result {*lists 0 violations*counts 8*}

test route-4 {a route log without a count fails} -body {
    flowreport::route_violations "" "\[INFO DRT-0198\] Complete detail routing."
} -returnCodes error -result {no violation count in the route log}

test route-5 {a missing route log fails} -body {
    flowreport::route_violations "" [case_text nothing_here.log]
} -returnCodes error -match glob -result {no report*}

test cells-1 {logic cells and area without fill and tap cells} -body {
    lassign [flowreport::cell_usage [case_text cell_usage.log]] cells area
    list $cells [format %.2f $area]
} -result {232 3298.16}

test cells-2 {counts that do not add up to the total fail} -body {
    flowreport::cell_usage [case_text cell_usage_garbled.log]
} -returnCodes error -result {cell types add up to 814, the total is 813}

test cells-3 {a report without its total fails} -body {
    flowreport::cell_usage [case_text cell_usage_no_total.log]
} -returnCodes error -result {no total in the cell type report}

test cells-4 {a log without the report fails} -body {
    flowreport::cell_usage [case_text route_clean.log]
} -returnCodes error -result {no cell type report}

test runner-1 {the flow stops before it starts when FLOW_HOME names no folder} -body {
    global root
    set code [catch {exec env FLOW_HOME=[file join $root tests cases flow nothing_here] \
        [info nameofexecutable] [file join $root flow run.tcl] 2>@1} output]
    list $code [string match "*FLOW_HOME does not name a folder*" $output]
} -result {1 1}

cleanupTests
