# shared by the command testbenches of signoff (model/bench.tcl, benches/pgwait.tcl): their
# ngspice runs and the sum of their times, the failure exit and the settings that signoff passes
# in the environment. the sourcing script sets command_name and, once it knows it, folder, and
# runs ngspice from the run folder

set seconds 0.0
set runs {}
set benches [file dirname [file normalize [info script]]]

# the whole text of a file
proc file_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a testbench of benches/ as its lines, without its title line
proc bench_lines {file} {
    return [lrange [split [file_text [file join $::benches $file]] \n] 1 end]
}

# the ngspice runs' times, summed in ngspice's own form so that benches/cputime.tcl counts them
proc log_total {} {
    global folder seconds runs
    if {![info exists folder] || [llength $runs] == 0} {
        return
    }
    set channel [open [file join $folder run.log] w]
    foreach run $runs {
        puts $channel $run
    }
    puts $channel "Total elapsed time (seconds) = [format %.3f $seconds]"
    close $channel
}

proc fail {message} {
    log_total
    puts stderr "$::command_name: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# runs one deck in the run folder and returns its log; the log must end with ngspice's total
proc ngspice {name text} {
    global folder seconds runs
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    if {[catch {exec -ignorestderr ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice on $deck failed: $message (log $log)"
    }
    set total ""
    foreach line [split [file_text $log] \n] {
        regexp {^Total elapsed time \(seconds\) = ([0-9.]+)} $line -> total
    }
    if {$total eq ""} {
        fail "$log has no total time, so the run did not finish"
    }
    set seconds [expr {$seconds + $total}]
    lappend runs "$name.sp: $total s"
    return $log
}
