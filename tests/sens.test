package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sens]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $temporary sens-test-[pid]]

# the cases include the testbench's own search and the trip testbench's ramp from the project root
proc run_case {name} {
    global root cases work
    set folder [file join $work $name]
    file mkdir $folder
    foreach file [glob -directory $cases *] {
        file copy -force $file $folder
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    puts $channel "setcs sourcepath = ( $root )"
    close $channel

    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return [dict create code $code output $output figures $figures]
}

# name, value and absolute tolerance of each figure, printed once
proc check {result expected} {
    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "ngspice failed: [dict get $result output]"
    }
    set figures [dict get $result figures]
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend problems "$name missing"
        } elseif {[llength [dict get $figures $name]] != 1} {
            lappend problems "$name printed [llength [dict get $figures $name]] times"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend problems "$name = [dict get $figures $name], expected $value"
        }
    }
    return $problems
}

test sens-1.1 {zero net current at -13 dbm, trip at 1.2 v, gates settling at -0.7 v} -body {
    check [run_case zero] {
        sens_dbm -13 0.05
        trip_v 1.2 0.001
        net_current_ua 0 0.2
        bias_v -0.7 0.005
        kick_drift_mv_per_us -2 0.02
    }
} -result {}

# -12 dbm gives -4.18 ua and -10 dbm -5.00 ua, so the bound is the higher power
test sens-1.2 {a net current that falls with power gives a lower bound} -body {
    set result [run_case falling]
    concat [check $result {sens_dbm -10 1e-9 trip_v 1.2 0.001}] \
        [expr {[string match "*lies above -10 dbm*" [dict get $result output]] ? {} : {no bound line}}]
} -result {}

test sens-2.1 {no rising trip: no figure, a message and a failed run} -body {
    set result [run_case no_trip]
    list [dict get $result code] [dict exists [dict get $result figures] sens_dbm] \
        [string match "*no rising trip*" [dict get $result output]]
} -result {1 0 1}

file delete -force $work
cleanupTests
