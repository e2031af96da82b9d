# pgwait, a command testbench of signoff: rf on to power-good rising after the tester has
# precharged the storage and held it with rf off for a while. one corner a run, two ngspice runs:
#   benches/precharge.sp: the tester's 1 us ramp to {vstart} and the wait, rf off, at a 200 ns
#     step; ngspice's wrnodev writes every node's last value as an .ic line
#   benches/pgtime.sp: its circuit, measures and record, started from those values by .ic on the
#     chip's nodes. the rf network's nodes are left to the operating point, which holds its
#     inductors at 0 a, as a wait without a carrier leaves them
# it prints the wait in ms, the start kick's window kickg at the end of the wait, what the pgtime
# deck measures at carrier on and what benches/measure.tcl makes of its record

set command_name benches/pgwait.tcl
source [file join [file dirname [info script]] command.tcl]

set folder [setting SIGNOFF_DIR]
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set params {}
foreach name {pav_dbm cstore vstart wait} {
    lappend params ".param $name=[setting SIGNOFF_[string toupper $name]]"
}
set wait [setting SIGNOFF_WAIT]
if {![string is double -strict $wait] || $wait <= 0} {
    fail "SIGNOFF_WAIT=$wait is not a wait in seconds"
}

# a deck on signoff's header and netlist and the run's parameters, run by benches/command.tcl in
# the run folder, where wrnodev writes; the testbenches' includes are found on ngspice's source
# path, which signoff sets to the project's root. its log must hold no error
proc run {name text} {
    global header netlist params
    set log [ngspice $name "$name, as run by benches/pgwait.tcl\n.include $header\n.include $netlist\n[join $params \n]\n$text"]
    set text [file_text $log]
    if {[regexp -line {^\s*(Error|ERROR|Fatal|FATAL).*$|.*simulation\(s\) aborted.*|.*Timestep too small.*} $text line]} {
        fail "$log: $line"
    }
    return $text
}

cd $folder
run precharge [join [bench_lines precharge.sp] \n]

# the chip's nodes: everything inside the harvester and its pins on the storage side
set written [file join $folder precharge.ic]
if {![file exists $written]} {
    fail "precharge.sp wrote no $written"
}
set kept {}
foreach line [split [file_text $written] \n] {
    if {[regexp {^\.ic v\((xdut\.\S+|vstore|vout|pg|pgt)\) = \S+$} $line]} {
        lappend kept $line
    }
}
if {![regexp -line {^\.ic v\(vstore\) = } [join $kept \n]] || [llength $kept] < 20} {
    fail "$written holds [llength $kept] of the chip's nodes, the storage among them or not"
}
# the start kick's window where the carrier run starts, 0.2 us before the carrier: pgtime.sp
# reads only nodes that every view and planted fault has
if {![regexp -line {^\.ic v\(xdut\.xrect\.kickg\) = (\S+)$} [join $kept \n] -> kickg] \
        || ![string is double -strict $kickg]} {
    fail "$written holds no value of the start kick's window kickg"
}
set carried [file join $folder carrier.ic]
set channel [open $carried w]
puts $channel [join $kept \n]
close $channel

set log [run pgtime "[join [bench_lines pgtime.sp] \n]\n.include $carried"]
log_total

puts "wait_ms = [expr {$wait * 1e3}]"
puts "kickg_rest_v = $kickg"
foreach name {bias_on_v v1_on_v pg_on_v} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        fail "the pgtime run printed no $name"
    }
    puts "$name = $value"
}
if {[catch {exec tclsh [file join $benches measure.tcl] pgtime t_on=0.2e-6 \
        file=[file join $folder pgtime.dat]} measured]} {
    fail $measured
}
puts $measured
