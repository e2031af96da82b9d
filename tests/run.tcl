set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach test_file [lsort [glob -directory $here *.test]] {
    set name [file tail $test_file]
    set channel [open |[list [info nameofexecutable] $test_file 2>@1] r]
    set summary {}
    while {[gets $channel line] >= 0} {
        puts $line
        regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail
        if {[info exists fail]} {
            set summary [list $pass $skip $fail]
            unset fail
        }
    }
    set status [catch {close $channel} message]

    # a file that stops early or skips a test has not passed
    if {$summary eq ""} {
        puts "$name: no summary line ([expr {$status ? $message : {exit code 0}}])"
        incr failed
        continue
    }
    lassign $summary pass skip fail
    if {$skip > 0} {
        puts "$name: $skip skipped, counted as failed"
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
