package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set tclsh [info nameofexecutable]
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches pgwait.tcl]
set cases [file join $root tests cases pgwait]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $temporary pgwait-test-[pid]]

# runs benches/pgwait.tcl from the project's root with the stand-in ngspice of tests/cases/pgwait
# first on the path; settings name=value go into the environment, and "-" leaves one out
proc pgwait {name args} {
    global tclsh script cases work root env
    set folder [file join $work $name]
    file mkdir $folder
    set settings [dict create SIGNOFF_DIR $folder SIGNOFF_HEADER header.spice \
        SIGNOFF_NETLIST cells.spice SIGNOFF_PAV_DBM -10 SIGNOFF_CSTORE 10p SIGNOFF_VSTART 0.9 \
        SIGNOFF_WAIT 1e-3 PGWAIT_CASES $cases PGWAIT_IC [file join $cases full.ic] \
        PGWAIT_LOG [file join $cases log.txt] PGWAIT_ERROR none]
    foreach {key value} $args {
        dict set settings $key $value
    }
    set saved {}
    foreach key [concat [dict keys $settings] PATH] {
        dict set saved $key [expr {[info exists env($key)] ? [list $env($key)] : {}}]
    }
    dict for {key value} $settings {
        if {$value eq "-"} {
            unset -nocomplain env($key)
        } else {
            set env($key) $value
        }
    }
    set env(PATH) "$cases:$env(PATH)"
    set here [pwd]
    cd $root
    set code [catch {exec $tclsh $script 2>@1} output]
    cd $here
    dict for {key value} $saved {
        if {[llength $value]} {
            set env($key) [lindex $value 0]
        } else {
            unset -nocomplain env($key)
        }
    }
    return [list $code $output $folder]
}

proc carried {folder} {
    set channel [open [file join $folder carrier.ic]]
    set text [read -nonewline $channel]
    close $channel
    return [split $text \n]
}

test pgwait-1 {the chip's nodes are carried, the network's are not, and the record's delay is printed} -body {
    lassign [pgwait good] code output folder
    set nodes [lmap line [carried $folder] {regsub {^\.ic v\(([^)]*)\).*} $line {\1}}]
    list $code [lsearch -all -inline -regexp [split $output \n] {^(wait_ms|kickg_rest_v|v1_on_v|delay_us|rises) = }] \
        [llength $nodes] [lsearch -all -inline -regexp $nodes {^(xnet|emf|rfp|rfn|force|vddt)}] \
        [lsort [lsearch -all -inline -not -glob $nodes xdut.*]]
} -result [list 0 {{wait_ms = 1.0} {kickg_rest_v = 0.9} {v1_on_v = 6.944000e-01} {delay_us = 4.1} {rises = 2}} 22 {} {pg pgt vout vstore}]

test pgwait-2 {a written state without the storage fails} -body {
    lassign [pgwait no_storage PGWAIT_IC [file join $cases no_storage.ic]] code output
    list $code [string match "*precharge.ic holds 21 of the chip's nodes*" $output]
} -result {1 1}

test pgwait-3 {a precharge run that writes no state fails} -body {
    lassign [pgwait no_state PGWAIT_IC ""] code output
    list $code [string match "*wrote no*precharge.ic*" $output]
} -result {1 1}

test pgwait-4 {an ngspice error in either run fails} -body {
    set results {}
    foreach deck {precharge pgtime} {
        lassign [pgwait error_$deck PGWAIT_ERROR $deck] code output
        lappend results $code [string match "*$deck.log: Error: no such vector*" $output]
    }
    set results
} -result {1 1 1 1}

test pgwait-5 {a rest-state measure missing from the pgtime run fails} -body {
    lassign [pgwait no_v1 PGWAIT_LOG [file join $cases log_no_v1.txt]] code output
    list $code [string match "*printed no v1_on_v*" $output]
} -result {1 1}

test pgwait-7 {a written state without the start kick's window fails} -body {
    lassign [pgwait no_kickg PGWAIT_IC [file join $cases no_kickg.ic]] code output
    list $code [string match "*no value of the start kick's window*" $output]
} -result {1 1}

test pgwait-6 {a missing or nonsensical wait fails before any run} -body {
    set results {}
    foreach wait {- 0 1ms} {
        lassign [pgwait wait_$wait SIGNOFF_WAIT $wait] code output folder
        lappend results $code [file exists [file join $folder precharge.sp]]
    }
    set results
} -result {1 0 1 0 1 0}

file delete -force $work
cleanupTests
