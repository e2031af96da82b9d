package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set tclsh [info nameofexecutable]
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches cputime.tcl]
set cases [file join $root tests cases cputime]

proc cputime {folder} {
    global tclsh script
    set code [catch {exec $tclsh $script $folder 2>@1} output]
    return [list $code $output]
}

test cputime-1 {minutes per testbench, the last total of a run counting once, fault reruns apart} -body {
    lassign [cputime [file join $cases logged]] code output
    list $code [lsort [split $output \n]]
} -result [list 0 [lsort [list \
    [format "%-12s %-10s %4d runs %7.1f min" crossings trip 1 2.0] \
    [format "%-12s %-10s %4d runs %7.1f min" harvester pce 2 2.5] \
    [format "%-12s %-10s %4d runs %7.1f min" harvester trip 1 0.5] \
    [format "%-12s %-10s %4d runs %7.1f min" harvester trip/planted 2 1.0] \
    [format "%-12s %-10s %4d runs with no logged time" harvester iq 1] \
    "logged simulation time 6.0 min"]]]

test cputime-2 {a total that does not read as a number fails} -body {
    lassign [cputime [file join $cases garbled]] code output
    list $code [string match "*cannot read*12..5*" $output]
} -result {1 1}

test cputime-3 {a missing folder fails} -body {
    lindex [cputime [file join $cases nothing_here]] 0
} -result 1

test cputime-4 {a folder with no run logs fails} -setup {
    set empty [makeDirectory cputime-empty]
} -body {
    lassign [cputime $empty] code output
    list $code [string match "*no run logs*" $output]
} -cleanup {
    removeDirectory cputime-empty
} -result {1 1}

cleanupTests
