set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
source [file join $flow_dir reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail_of {path lines} {
    if {[catch {flowreport::read_text $path} text]} {
        return ""
    }
    return [join [lrange [split [string trimright $text] \n] end-[expr {$lines - 1}] end] \n]
}

# kit and tools
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
foreach tool {make openroad sta nproc} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

set work [file join $root build flow]
set cores [expr {min([exec nproc], 2)}]
set config [file join $flow_dir config.mk]
set make_args [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$cores]
if {[info exists env(SIGNOFF_DIR)]} {
    set logs $env(SIGNOFF_DIR)
} else {
    set logs [file join $work sta]
}

# stock flow to the routed and filled design
file delete -force $work
file mkdir $work $logs
cd $work
set started [clock seconds]
if {[catch {exec {*}$make_args finish >& [file join $work flow.log]} message]} {
    puts stderr [tail_of [file join $work flow.log] 30]
    fail "the flow stopped: [lindex [split $message \n] 0]"
}
puts "flow took [expr {[clock seconds] - $started}] s on $cores cores"

set results [file join $work results sky130hd sequencer base]
set reports [file join $work reports sky130hd sequencer base]
set flow_logs [file join $work logs sky130hd sequencer base]
foreach name {6_final.odb 6_final.v 6_final.sdc 6_final.spef} {
    if {![file isfile [file join $results $name]]} {
        fail "the flow left no $name"
    }
}

# the Liberty files that the flow repaired at
set corners {slow fast}
foreach corner $corners {
    set variable [string toupper $corner]_LIB_FILES
    if {[catch {exec -ignorestderr {*}$make_args print-$variable} printed]
        || ![regexp -line "^$variable: (\\S+)\\s*\$" $printed -> liberty($corner)]} {
        fail "no $variable in the flow's configuration"
    }
    if {![file isfile $liberty($corner)]} {
        fail "no Liberty file $liberty($corner)"
    }
}

# one corner at a time, derated, with the extracted parasitics
set setup {}
set hold {}
foreach corner $corners {
    set env(SEQUENCER_RESULTS) $results
    set env(SEQUENCER_REPORTS) $logs
    set env(SEQUENCER_CORNER) $corner
    set env(SEQUENCER_LIBERTY) $liberty($corner)
    set sta_log [file join $logs sta_$corner.log]
    if {[catch {exec sta -no_init -no_splash -exit [file join $flow_dir sta.tcl] >& $sta_log} message]} {
        puts stderr [tail_of $sta_log 20]
        fail "sta at the $corner corner failed"
    }
    if {[catch {
        lappend setup [flowreport::slack [flowreport::read_text [file join $logs setup_$corner.rpt]]]
        lappend hold [flowreport::slack [flowreport::read_text [file join $logs hold_$corner.rpt]]]
    } message]} {
        fail "$corner corner: $message"
    }
    puts "$corner corner ([file tail $liberty($corner)]): setup [lindex $setup end] ns, hold [lindex $hold end] ns"
}

if {[catch {
    set violations [flowreport::route_violations \
        [flowreport::read_text [file join $reports 5_route_drc.rpt]] \
        [flowreport::read_text [file join $flow_logs 5_2_route.log]]]
    lassign [flowreport::cell_usage [flowreport::read_text [file join $flow_logs 6_report.log]]] cells area
    set worst_setup [flowreport::worst $setup]
    set worst_hold [flowreport::worst $hold]
} message]} {
    fail $message
}

puts [format "logic cells %d, %.1f um2 without fill and tap cells" $cells $area]
puts "setup_slack_ns = $worst_setup"
puts "hold_slack_ns = $worst_hold"
puts "route_violations = $violations"
