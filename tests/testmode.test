package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases testmode]
set sequencer [file join $root build rtl sequencer.vvp]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $temporary testmode-test-[pid]]

# the decks run the bench's own tester and reading files. ngspice lowers the case of a deck's
# text, so the compiled sequencer is copied into the run folder and named from there, as signoff
# does, and a project path with capitals still works
proc run_case {name} {
    global root cases work sequencer
    set folder [file join $work $name]
    file mkdir $folder
    file copy -force [file join $cases $name.sp] [file join $folder deck.sp]
    file copy -force [file join $root benches testmode_read.spice] $folder
    file copy -force $sequencer [file join $folder sequencer.vvp]
    set channel [open [file join $root benches testmode_tester.spice]]
    set tester [string map [list {$ROOT/build/rtl/sequencer.vvp} ./sequencer.vvp] [read $channel]]
    close $channel
    set channel [open [file join $folder testmode_tester.spice] w]
    puts -nonewline $channel $tester
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    close $channel

    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    # ngspice waits for ever on a sequencer that d_cosim could not start, so a run is cut off
    set code [catch {exec timeout 300 ngspice -b deck.sp 2>@1} output]
    cd $here
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create code $code output $output figures $figures]
}

# expected is name, value and absolute tolerance for every figure that the bench prints
proc check {result expected} {
    set figures [dict get $result figures]
    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "ngspice failed: [dict get $result output]"
    }
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend problems "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend problems "$name = [dict get $figures $name], expected $value"
        }
        dict unset figures $name
    }
    foreach name [dict keys $figures] {
        lappend problems "$name printed but not expected"
    }
    return $problems
}

# a reading that cannot be made prints no figure of the bench and says why
proc refused {result} {
    set problems {}
    foreach name {rise_count fall_count rise_decoded_v fall_decoded_v rise_vstore_v fall_vstore_v
                  rise_error_mv fall_error_mv} {
        if {[dict exists [dict get $result figures] $name]} {
            lappend problems "printed $name"
        }
    }
    if {![string match "*testmode: error:*" [dict get $result output]]} {
        lappend problems "no error line"
    }
    return $problems
}

test sequencer-1.1 {the compiled sequencer is there} -body {
    file isfile $sequencer
} -result 1

# the ramp starts 0.2 us after reset release, so the decoded rise reads 2 mV high and the fall
# 2 mV low, and the counts are exact
test known-1.1 {trips at 1.2343 and 1.0617 v} -body {
    check [run_case known_trips] {
        rise_count 1239 0
        fall_count 2543 0
        rise_decoded_v 1.236 1e-9
        fall_decoded_v 1.060 1e-9
        rise_vstore_v 1.23431 0.00002
        fall_vstore_v 1.06169 0.00002
        rise_error_mv 1.69 0.02
        fall_error_mv 1.69 0.02
    }
} -result {}

test known-1.2 {trips at 1.4507 and 0.9012 v, vddt at 1.6 v} -body {
    check [run_case known_trips_low_vddt] {
        rise_count 1456 0
        fall_count 2704 0
        rise_decoded_v 1.453 1e-9
        fall_decoded_v 0.899 1e-9
        rise_vstore_v 1.45071 0.00002
        fall_vstore_v 0.90118 0.00002
        rise_error_mv 2.29 0.02
        fall_error_mv 2.18 0.02
    }
} -result {}

test missing-1.1 {no trip, so done never rises within the record} -body {
    refused [run_case no_trip]
} -result {}

test missing-1.2 {pgt switches but pg has no edge} -body {
    refused [run_case pgt_without_pg]
} -result {}

test missing-1.3 {pg has no rising edge} -body {
    refused [run_case pg_no_rise]
} -result {}

test missing-1.4 {pg has no falling edge} -body {
    refused [run_case pg_no_fall]
} -result {}

file delete -force $work
cleanupTests
