# shared by the command testbenches of signoff (model/bench.tcl, benches/pgwait.tcl): the sum of
# their ngspice runs' times, the failure exit and the settings that signoff passes in the
# environment. the sourcing script sets command_name and, once it knows it, folder

set seconds 0.0
set runs {}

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
