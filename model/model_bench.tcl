# the command benches model and calsweep (tclsh model/model_bench.tcl MODE);
# the decks run at signoff's corner on its netlists, in $SIGNOFF_DIR

set root [file normalize [pwd]]
source [file join $root model measure.tcl]

set sweep_count 2000
set sweep_seed 1
set residual_limit_uv 150.0

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "\$$name is not set (run under signoff)"
    }
    return $::env($name)
}

proc read_file {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a deck with its project includes written in: the kit's models and the cells
# that signoff's netlist defines are dropped (the header and the netlist give
# them), $ROOT is the project's root
proc deck_text {path defined} {
    set out {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.lib\s} $line]} continue
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            if {[string match sg13g2_*.spice $name]} {
                lappend out $line
                continue
            }
            set included [file normalize [file join [file dirname $path] $name]]
            set cell [file rootname [file tail $included]]
            if {[file tail [file dirname $included]] eq "cells" && $cell in $defined} continue
            lappend out "* $line" [deck_text $included $defined]
            continue
        }
        lappend out [string map [list {$ROOT} $::root] $line]
    }
    return [join $out \n]
}

# runs a deck (title, body from a project deck) and returns its log
proc ngspice {name source} {
    global dir header netlist defined
    set text "* model bench: $name\n"
    append text ".include $netlist\n"
    append text [deck_text [file join $::root $source] $defined] \n
    # the corner's lines last, so that its .param lines stand
    append text ".include $header\n.end\n"
    write_file [file join $dir $name.sp] $text
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $name.sp > $log 2>@1} message]} {
        fail "ngspice $name failed ($message), see $log"
    }
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[regexp {^(Error|ERROR)\M} $line]} {
            fail "ngspice $name: $line (see $log)"
        }
    }
    return $text
}

proc read_figure {log name} {
    if {[catch {figure $log $name} value]} {
        fail $value
    }
    return $value
}

# one nulled solution of the weights deck: {e ix}
proc pair {log name} {
    return [list [read_figure $log e_$name] [read_figure $log ix_$name]]
}

# ---- setup
if {[llength $argv] != 1 || [lindex $argv 0] ni {model calsweep}} {
    fail "usage: tclsh model/model_bench.tcl model|calsweep"
}
set mode [lindex $argv 0]
set dir [need_env SIGNOFF_DIR]
set header [need_env SIGNOFF_HEADER]
set netlist [need_env SIGNOFF_NETLIST]
set pdk [need_env PDK_ROOT]
file mkdir $dir
cd $dir

set defined {}
foreach {-> name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} [read_file $netlist]] {
    lappend defined $name
}

set init "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
foreach osdi [lsort [glob -nocomplain [file join $pdk ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
    append init "osdi $osdi\n"
}
if {![string match *psp103.osdi* $init]} {
    fail "the kit's compiled models are missing under $pdk"
}
append init "setcs sourcepath = ( \$sourcepath $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )\n"
write_file .spiceinit $init

# ---- block runs: DC weights, OTA, comparator
set log [ngspice weights model/weights.sp]
if {[catch {null_slope {*}[pair $log low] {*}[pair $log high]} slope]} {
    fail $slope
}
set bits {}
for {set k 0} {$k < 7} {incr k} {
    lappend bits [pair $log bit_$k]
}
if {[catch {trim_weights $slope [pair $log 128] $bits [pair $log 0] [pair $log run] [pair $log search]} params]} {
    fail $params
}
dict set params v_gate [read_figure $log v_gate]

set log [ngspice ota benches/ota.sp]
set gain_db [read_figure $log gain_db]
set tau1_us [read_figure $log tau1_us]
dict set params gain [gain_linear $gain_db]
dict set params tau1 [expr {$tau1_us * 1e-6}]

set log [ngspice comparator model/comparator.sp]
dict set params v_cmp [expr {[read_figure $log v_cmp_mv] * 1e-3}]

# ---- transistor calibration
if {$mode eq "model"} {
    set log [ngspice cal model/cal.sp]
    set cal_err_uv [read_figure $log cal_err_uv]
    set code [read_figure $log code]
    if {$code != int($code) || $code < 0 || $code > 255} {
        fail "the transistors' code is not a code: $code"
    }
    set code [expr {int($code)}]
}

# ---- the model, driven by the controller's RTL
set sources [list [file join $root rtl arostat_ctrl.sv] [file join $root model arostat_model.sv] \
                 [file join $root model model_run.sv]]
if {[catch {exec iverilog -g2012 -o model_run.vvp {*}$sources 2> iverilog.log} message]} {
    fail "iverilog failed ($message), see $dir/iverilog.log"
}
set args {}
dict for {name value} $params {
    lappend args +$name=[format %.12g $value]
}
lappend args +sweep=$sweep_count +seed=$sweep_seed +sweep_file=sweep.txt
if {$mode eq "model"} {
    lappend args +code=$code
}
if {[catch {exec vvp -n model_run.vvp {*}$args > model_run.log 2>@1} message]} {
    fail "the model's run failed ($message), see $dir/model_run.log"
}
set log [read_file model_run.log]
if {[regexp -line {error} $log]} {
    fail "the model's run reports an error, see $dir/model_run.log"
}
lassign [sweep_summary [read_file sweep.txt] $residual_limit_uv] worst over inside

# ---- figures
# mean step of one code, from code 0 to 255
set sum 0.0
for {set k 0} {$k < 8} {incr k} {
    set sum [expr {$sum + [dict get $params w$k]}]
}
set step_uv [expr {-$sum / 255.0 * 1e6}]
puts [format "vos_uv = %.3f" [expr {[dict get $params vos] * 1e6}]]
puts [format "step_uv = %.3f" $step_uv]
puts [format "half_uv = %.3f" [expr {[dict get $params w_half] * 1e6}]]
puts [format "model_gain_db = %.3f" $gain_db]
puts [format "model_tau1_us = %.3f" $tau1_us]
puts [format "model_code = %d" [expr {int([read_figure $log model_code])}]]
if {$mode eq "model"} {
    set model_uv [read_figure $log model_err_uv]
    puts [format "code = %d" $code]
    puts [format "cal_err_uv = %.3f" $cal_err_uv]
    puts [format "model_err_uv = %.3f" $model_uv]
    puts [format "agree_mv = %.5f" [agreement $model_uv $cal_err_uv]]
}
puts [format "sweep_worst_uv = %.3f" $worst]
puts [format "sweep_over_limit = %d" $over]
puts [format "sweep_inside = %d" $inside]
