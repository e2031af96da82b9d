# testbenches of the envelope model (agreement, coldstart), run by signoff from the project root

set command_name model/bench.tcl
source [file join [file dirname [info script]] .. benches command.tcl]
source [file join [file dirname [info script]] fit.tcl]

proc number_setting {name} {
    set value [setting $name]
    if {![fit::finite $value]} {
        fail "$name=$value is not a number"
    }
    return [scan $value %g]
}

set root [pwd]
set folder [setting SIGNOFF_DIR]
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]

proc transistor_header {title} {
    global header netlist root
    return "$title
.include $header
.include $netlist
.include [file join $root cells harvester.spice]"
}

# a testbench of benches/ without its title line, control block and end, less the lines that
# match a pattern, so that a deck here runs that testbench's own circuit and stimulus
proc bench_body {file {drop {}}} {
    set body {}
    foreach line [bench_lines $file] {
        if {[regexp {^\.(control|end)\s*$} $line]} {
            break
        }
        if {[llength $drop] && [regexp -- [join $drop |] $line]} {
            continue
        }
        lappend body $line
    }
    return [join $body \n]
}

# the start of the stage-0 gates at which the search of benches/bias_search.spice found their drift
# to change sign
proc bias_start {log} {
    if {![regexp -line {^bias_start_v = (\S+)$} [file_text $log] -> start] || ![fit::finite $start]} {
        fail "$log gives no bias_start_v"
    }
    return $start
}

# the stage-0 gates' equilibrium found by a search: the efficiency testbench's own at the compared
# point, or the first fit point's where there is none. every fit run that does not search starts
# the gates there, because a search at each takes 3 to 9 steps and would put the testbench over its
# cpu budget. the equilibrium moves little with the swing (-0.430 v at -12 dbm aimed into 5.6 kohm
# and -0.435 v at -10 dbm delivered into 11 kohm, tt), far less than in proportion to it
set gate_level ""

# the gates' drift in mv/us in every fit run that does not search; the largest is printed, so that
# a run far from its own equilibrium shows
set drifts {}

# a run that does not search, at 20 ps with the gates at the level that a search found, averaged
# over the last 20 carrier cycles of its record, with the gates' drift from the window that starts
# at 3/5 of the record
proc plain_control {record measures} {
    set cycles [expr {20 / 900e6}]
    set early [expr {0.6 * $record}]
    return ".control
tran 20p $record 0 20p
let bias = (v(xdut.xrect.g0a) + v(xdut.xrect.g0b))/2
meas tran bias_early avg bias from=$early to=[expr {$early + $cycles}]
meas tran bias_late avg bias from=[expr {$record - $cycles}] to=$record
let drift = 1e-3*(bias_late - bias_early)/[expr {$record - $cycles - $early}]
echo result drift \$&drift
[string map [list FROM [expr {$record - $cycles}] TO $record] $measures]
rusage totalcputime
.endc"
}

# the efficiency testbench at a fixed source amplitude, aimed at a delivered power. the first one
# runs the stage-0 bias search of benches/bias_search.spice; returns the delivered power, vstore
# and the available power
proc fit_point {name target_dbm rload} {
    global gate_level drifts
    set amp [expr {sqrt(8 * 50 * 1e-3 * pow(10, $target_dbm / 10.0) / 0.7)}]
    set header "[transistor_header "fit point at $target_dbm dbm aimed, $rload ohm"]

* the aimed power, load and amplitude: the coldstart row gives none of them, and the agreement
* row's own come earlier in the header, so these later lines are the ones that count
.param pin_dbm=$target_dbm rload=$rload amp=$amp
[bench_body pce.sp {{^\.include benches/pce_search\.spice} {^\.param amp=} {^vtstep }}]"
    if {$gate_level eq ""} {
        set log [ngspice $name "$header

* 20 ps moves vstore by 0.1% against the 10 ps of the efficiency testbench
vtstep tstep 0 20p
.include benches/bias_search.spice
.end"]
        lassign [fit::results $log {pdel vrect bias}] delivered vrect
        set gate_level [bias_start $log]
    } else {
        set log [ngspice $name "$header
vtstep tstep 0 20p
.param vgate=$gate_level

[plain_control 700e-9 {let delivered = v(rfp)*i(vinp) + v(rfn)*i(vinn)
meas tran pdel avg delivered from=FROM to=TO
meas tran vrect avg v(vstore) from=FROM to=TO
echo result pdel $&pdel
echo result vrect $&vrect}]
.end"]
        lassign [fit::results $log {pdel vrect drift}] delivered vrect drift
        lappend drifts $drift
    }
    return [list $delivered $vrect [expr {$amp * $amp / (8 * 50.0)}]]
}

# the efficiency testbench's circuit with the storage held by a source in place of the load, at a
# fixed available power, the gates at the level that a search found and v1 at half the held
# voltage. v1 and the current settle within 200 ns with the storage held, so the record is 300 ns.
# returns the net current into the storage over the last 20 carrier cycles
proc held_run {name available_dbm vhold} {
    global gate_level drifts
    set amp [expr {sqrt(8 * 50 * 1e-3 * pow(10, $available_dbm / 10.0))}]
    set log [ngspice $name "[transistor_header "storage held at $vhold v, $available_dbm dbm available"]

* as in fit_point, these later lines are the ones that count
.param pin_dbm=[expr {$available_dbm + 10 * log10(0.7)}] rload=1e6 amp=$amp
[bench_body pce.sp {{^\.include benches/pce_search\.spice} {^\.param amp=} {^rload } {^vstop } {^vtstep } {^\.ic }}]

vhold vstore 0 $vhold
.ic v(xdut.v1)=[expr {$vhold / 2}] v(xdut.xrect.g0a)=$gate_level v(xdut.xrect.g0b)=$gate_level
.ic v(xdut.xrect.kicka)=0 v(xdut.xrect.kickb)=0 v(xdut.xrect.kickg)=0 v(xdut.xrect.kickx)=0
.ic v(xdut.xrect.rfon)=0

[plain_control 300e-9 {meas tran inet avg i(vhold) from=FROM to=TO
echo result inet $&inet}]
.end"]
    lassign [fit::results $log {inet drift}] current drift
    lappend drifts $drift
    return $current
}

# no-load level at an available power: held runs from the first voltage, one step towards the level
# and then along the line through the two runs nearest to zero current, 20 mV past where it crosses,
# until two of them bracket zero net current
proc held_level {prefix available_dbm first step} {
    set runs {}
    set voltage $first
    for {set count 0} {$count < 6} {incr count} {
        if {$voltage <= 0 || $voltage > 1.8} {
            fail "the no-load level at $available_dbm dBm available is outside 0 to 1.8 V (held runs $runs)"
        }
        set current [held_run ${prefix}_[format %.3f $voltage] $available_dbm $voltage]
        lappend runs [list $voltage $current]
        if {![catch {fit::zero_crossing $runs} level]} {
            return $level
        }
        set nearest [lsort -real -command {apply {{a b} {expr {abs([lindex $a 1]) < abs([lindex $b 1]) ? -1 : 1}}}} $runs]
        lassign [lindex $nearest 0] v1 i1
        set direction [expr {$i1 > 0 ? 1 : -1}]
        set next [expr {$v1 + $direction * $step}]
        if {[llength $runs] > 1} {
            lassign [lindex $nearest 1] v2 i2
            if {$i1 != $i2} {
                set crossing [expr {$v1 - $i1 * ($v2 - $v1) / ($i2 - $i1)}]
                if {($crossing - $v1) * $direction > 0} {
                    set next [expr {$crossing + $direction * 0.02}]
                }
            }
        }
        set voltage [expr {$v1 + max(-0.3, min(0.3, $next - $v1))}]
    }
    fail "no two of six held runs bracket the no-load level at $available_dbm dBm available: $level (runs $runs)"
}

# the trip testbench's ramp and circuit, measured in the deck, with the rectifier put back so that
# the quiescent current is the whole chip's
proc trip_run {} {
    set log [ngspice trip "[transistor_header "trips and quiescent current on a slow ramp without rf"]
[bench_body trip.sp]
xrect rfp rfn vstore v1 clamp 0 rectifier
rrfp rfp 0 1
rrfn rfn 0 1
bhalf half 0 v=v(vstore)/2

.control
run
* the ramp reaches 0.8 v at 10 us, below every trip and above where pg means something
meas tran vrise find v(vstore) when v(pg)=v(half) rise=1 from=10u
meas tran vfall find v(vstore) when v(pg)=v(half) fall=1 from=100u
meas tran iup find i(vforce) when v(vstore)=0.9 rise=1 from=10u
meas tran idown find i(vforce) when v(vstore)=0.9 fall=1 from=100u
echo result vrise \$&vrise
echo result vfall \$&vfall
echo result iup \$&iup
echo result idown \$&idown
rusage totalcputime
.endc
.end"]
    return [fit::results $log {vrise vfall iup idown}]
}

# the fit at this corner: two aimed powers at two loads, the trip run, and the no-load level at
# -12 dbm available and 2 db to the side of it where the level meets the rising trip
proc fit_all {} {
    set points {}
    set pairs {}
    foreach target {-12 -8} {
        foreach rload {5600 22000} {
            lassign [fit_point fit_${target}dbm_$rload $target $rload] delivered vrect available
            lappend points [list $delivered $vrect $rload]
            lappend pairs [list $delivered $available]
        }
    }
    if {[catch {fit::network $pairs} factor]} {
        fail "network fit: $factor"
    }
    if {[catch {fit::detector {*}[trip_run]} detector]} {
        fail "trip run: $detector"
    }

    set vrise [dict get $detector vrise]
    set iq [dict get $detector iq]
    set middle [held_level noload_-12dbm -12 $vrise 0.08]
    if {$middle > $vrise} {
        set side [list -14 [expr {$middle - 0.12}]]
    } else {
        set side [list -10 [expr {$middle + 0.1}]]
    }
    lassign $side side_dbm side_first
    set side_level [held_level noload_${side_dbm}dbm $side_dbm $side_first 0.08]
    set levels {}
    foreach available_dbm [list -12 $side_dbm] level [list $middle $side_level] {
        lappend levels [list [expr {$factor * 1e-3 * pow(10, $available_dbm / 10.0)}] $level [expr {$iq * tanh($level / 0.1)}]]
    }
    set fixed [model_constants]
    if {[catch {fit::reverse_conduction $points $levels [dict get $fixed pref] [dict get $fixed vn] \
            [dict get $fixed vr] [dict get $fixed irev]} rectifier]} {
        fail "rectifier fit: $rectifier (points $points, no-load levels $levels)"
    }
    return [dict merge $fixed $rectifier $detector [dict create net_factor $factor]]
}

# parameters of the model that are not fitted
proc model_constants {} {
    return [dict create pref 1e-4 vn 0.2 vr 0.05 irev 1e-6 vknee 1.7 vsoft 0.02 rclamp 100]
}

proc model_line {parameters} {
    set line ".model envelope harvester_env"
    foreach name {pref vn vr irev vknee vsoft rclamp net_factor isc_ref isc_exp voc_ref voc_slope
            vrev_ref vrev_slope vrise vfall iq} {
        append line "\n+ $name=[dict get $parameters $name]"
    }
    return $line
}

proc print_parameters {parameters} {
    global drifts
    set worst 0.0
    foreach drift $drifts {
        set worst [expr {max($worst, abs($drift))}]
    }
    puts "fit_bias_drift_mv_per_us = [format %.3f $worst]"
    puts "net_factor = [format %.4f [dict get $parameters net_factor]]"
    puts "voc_ref_v = [format %.4f [dict get $parameters voc_ref]]"
    puts "voc_slope_v = [format %.4f [dict get $parameters voc_slope]]"
    puts "isc_ref_ua = [format %.3f [expr {[dict get $parameters isc_ref] * 1e6}]]"
    puts "isc_exp = [format %.4f [dict get $parameters isc_exp]]"
    puts "vrev_ref_v = [format %.4f [dict get $parameters vrev_ref]]"
    puts "vrev_slope_v = [format %.4f [dict get $parameters vrev_slope]]"
    puts "vrise_v = [format %.4f [dict get $parameters vrise]]"
    puts "vfall_v = [format %.4f [dict get $parameters vfall]]"
    puts "iq_ua = [format %.4f [expr {[dict get $parameters iq] * 1e6}]]"
}

# model against the transistors at the compared point
proc agreement {} {
    global root folder seconds gate_level
    set rload [number_setting SIGNOFF_RLOAD]

    # the efficiency testbench itself, search and all, first, so that the fit starts its gates at
    # the equilibrium that it finds
    file delete [file join $folder pce.dat]
    set log [ngspice compare "[transistor_header "transistors at the compared point"]

* the row allows 5 points, so the gates' drift is taken within 0.2 mv/us, a few millivolts
* and at most about 0.15 points from the efficiency testbench's own bias; at ff_hot the drift
* scatters by 0.05 mv/us from one start to the next, and 0.1 mv/us took six runs there
.control
set coarse_bias
.endc
[bench_body pce.sp]
.end"]
    set measure [list [info nameofexecutable] [file join $root benches measure.tcl] pce rload=$rload \
        file=[file join $folder pce.dat]]
    if {[catch {exec {*}$measure} output]} {
        fail "the transistor run at the compared point has no efficiency: $output"
    }
    if {![regexp -line {^eff_pct = (\S+)$} $output -> transistor_pct]
            || ![regexp -line {^pin_uw = (\S+)$} $output -> pin_uw]} {
        fail "benches/measure.tcl printed no eff_pct or pin_uw: $output"
    }
    set gate_level [bias_start $log]
    set parameters [fit_all]

    # model at the power that the transistors took
    set available_uw [expr {$pin_uw / [dict get $parameters net_factor]}]
    set log [ngspice model "model at the compared point
[model_line $parameters]
nenv rf vstore vout pg 0 envelope
vrf rf 0 $available_uw
rload vstore 0 $rload
rvout vout 0 1g

.control
op
let vrect = v(vstore)
echo result vrect \$&vrect
rusage totalcputime
.endc
.end"]
    lassign [fit::results $log vrect] vrect
    set model_pct [expr {100 * $vrect * $vrect / $rload / ($pin_uw * 1e-6)}]

    # no-load level at the model's sensitivity, where its level meets its rising trip
    set vrise [dict get $parameters vrise]
    if {[catch {fit::sensitivity $parameters $vrise 1e-6 1e-3} sensitivity]} {
        fail "model sensitivity: $sensitivity"
    }
    set sensitivity_dbm [expr {10 * log10($sensitivity / 1e-3)}]
    set log [ngspice noload "model with no load at its sensitivity
[model_line $parameters]
nenv rf vstore vout pg 0 envelope
vrf rf 0 [expr {$sensitivity * 1e6}]
rvout vout 0 1g

.control
op
let level = v(vstore)
echo result level \$&level
rusage totalcputime
.endc
.end"]
    lassign [fit::results $log level] model_level
    set transistor_level [held_level sens $sensitivity_dbm [expr {$vrise - 0.03}] 0.06]

    puts "eff_error_pp = [format %.3f [expr {abs($model_pct - $transistor_pct)}]]"
    puts "eff_model_pct = [format %.3f $model_pct]"
    puts "eff_transistor_pct = [format %.3f $transistor_pct]"
    puts "pin_dbm_compared = [format %.3f [expr {10 * log10($pin_uw / 1e3)}]]"
    puts "noload_error_mv = [format %.2f [expr {1e3 * abs($model_level - $transistor_level)}]]"
    puts "noload_model_v = [format %.4f $model_level]"
    puts "noload_transistor_v = [format %.4f $transistor_level]"
    puts "sens_dbm = [format %.3f $sensitivity_dbm]"
    print_parameters $parameters
    puts "ngspice_s = [format %.1f $seconds]"
}

# model from empty storage to pg rising. the record is three times the limit; where pg has not
# risen by its end the bench says so, prints pg_rose = 0 and the record's length, a lower bound,
# and the storage voltage at the end shows where it stopped
proc coldstart {} {
    global folder seconds
    set pav_dbm [number_setting SIGNOFF_PAV_DBM]
    set cstore [setting SIGNOFF_CSTORE]
    if {![regexp {^[0-9]+(\.[0-9]+)?[fpnum]?$} $cstore]} {
        fail "SIGNOFF_CSTORE=$cstore is not a capacitance such as 1u"
    }
    set record_ms 300
    set parameters [fit_all]
    set available_uw [expr {1e3 * pow(10, $pav_dbm / 10.0)}]

    file delete [file join $folder coldstart.dat]
    set log [ngspice coldstart "model from empty storage
[model_line $parameters]
nenv rf vstore vout pg 0 envelope
vrf rf 0 $available_uw
cstore vstore 0 $cstore
csensor vout 0 1p

.control
set wr_singlescale
set wr_vecnames
tran 10u ${record_ms}m 0 20u uic
wrdata coldstart.dat v(vstore) v(pg)
let share = v(pg)/(v(vstore) + 1e-3)
let highest = vecmax(share)
echo result highest \$&highest
meas tran vend find v(vstore) at=[expr {$record_ms * 0.999}]m
echo result vend \$&vend
if highest gt 0.5
  meas tran tpg when share=0.5 rise=1
  echo result tpg \$&tpg
end
rusage totalcputime
.endc
.end"]
    print_parameters $parameters
    lassign [fit::results $log {highest vend}] highest vend
    if {$highest > 0.5} {
        lassign [fit::results $log tpg] tpg
        puts "pg_rose = 1"
        puts "t_pg_ms = [format %.3f [expr {$tpg * 1e3}]]"
    } else {
        puts "PG never rose within the $record_ms ms record; t_pg_ms is the record's length, a lower bound"
        puts stderr "model/bench.tcl: PG never rose within the $record_ms ms record"
        puts "pg_rose = 0"
        puts "t_pg_ms = $record_ms"
    }
    puts "vstore_end_v = [format %.4f $vend]"
    if {![file exists [file join $folder coldstart.dat]]} {
        fail "the model run wrote no coldstart.dat"
    }
    puts "ngspice_s = [format %.1f $seconds]"
}

cd $folder
switch -- [lindex $argv 0] {
    agreement { set bench agreement }
    coldstart { set bench coldstart }
    default { fail "usage: tclsh model/bench.tcl agreement|coldstart" }
}
if {[catch $bench message]} {
    fail $message
}
log_total
