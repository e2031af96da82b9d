set rtl [file dirname [file normalize [info script]]]
set benches {sequencer_tb sequencer_reset_tb}

proc fail {message} {
    puts stderr "simulate: $message"
    exit 1
}

if {[llength $argv] != 1 || [lindex $argv 0] ni $benches} {
    puts stderr "usage: tclsh rtl/simulate.tcl [join $benches |]"
    exit 2
}
set top [lindex $argv 0]

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join [file dirname $rtl] build rtl]
}
file mkdir $work
set image [file join $work $top.vvp]
file delete $image

if {[catch {exec iverilog -g2012 -Wall -o $image [file join $rtl sequencer.sv] [file join $rtl $top.sv] 2>@1} message]} {
    puts stderr $message
    fail "$top does not compile"
}
if {[catch {exec vvp -n $image >@stdout 2>@stderr} message]} {
    fail "$top stopped: $message"
}
