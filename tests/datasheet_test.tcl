cd [file dirname [file dirname [file normalize [info script]]]]
source doc/datasheet.tcl
set cases tests/cases
set out_dir build/datasheet_test
file delete -force $out_dir
file mkdir $out_dir
set misses {}
set count 0

proc check {name ok {detail ""}} {
    global misses count
    incr count
    if {$ok} {
        puts "$name: ok"
    } else {
        lappend misses $name
        puts "$name: MISS $detail"
    }
}

proc near {a b} {
    expr {[is_number $a] && [is_number $b] && abs($a - $b) <= 1e-9 * max(1.0, abs($b))}
}

proc fails {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        check $name [string match $pattern $message] "(failed with: $message)"
    } else {
        check $name 0 "(did not fail)"
    }
}

proc text_of {path} {
    if {![file exists $path]} {return ""}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# min, typ and max, the values in both orders
set places {tt 0.052 ss_hot 0.081 ss_cold 0.042}
check pick_order [expr {[pick $places test] eq {0.042 0.052 0.081}}] [pick $places test]
set places {ss_cold 0.042 ss_hot 0.081 tt 0.052}
check pick_reversed [expr {[pick $places test] eq {0.042 0.052 0.081}}] [pick $places test]
set places {{tt sample 1} -3 {tt} 2 {ss_hot} 5}
check pick_signed [expr {[pick $places test] eq {-3 2 5}}] [pick $places test]
set places {{tt sample 1} 3 {ss_hot sample 2} 1}
check pick_no_typical [expr {[pick $places test] eq {1 {} 3}}] [pick $places test]

# where a value was made
set place [where_parse "tt rsens=1000.0 sample 3" test]
check where_seed [expr {[dict get $place corner] eq "tt" && [dict get $place at] eq "rsens=1000.0" && [dict get $place sample] eq "3"}] $place
set place [where_parse "ss_cold, sigma/mean of 10 samples" test]
check where_statistic [expr {[dict get $place corner] eq "ss_cold" && [dict get $place statistic] eq "sigma/mean of 10 samples"}] $place

# values.csv
set values [values_read $cases/datasheet_run/spec/values.csv]
check values_count [expr {[llength $values] == 9}] [llength $values]
set first [lindex $values 0]
check values_first [expr {[dict get $first row] eq "main" && [dict get $first corner] eq "ss_hot" && [near [dict get $first value] 0.081]}] $first
set third [lindex $values 2]
check values_at [expr {[dict get $third at] eq "rsens=1000.0" && [near [dict get $third value] 105.2]}] $third
fails values_missing {values_read $cases/datasheet_nothing.csv} "*missing*"
foreach bad [lsort [glob $cases/datasheet_bad_values_*.csv]] {
    fails [file rootname [file tail $bad]] {values_read $bad} "datasheet: *"
}

# run logs
set figures [figures_read $cases/datasheet_run/spec/regulate/tt/run.log]
set path $cases/datasheet_run/spec/regulate/tt/run.log
check log_figure [near [figure_get $figures err_1k_mv $path] 0.049] [figure_get $figures err_1k_mv $path]
check log_measure [near [figure_get $figures err_1k_mv_avg $path] 1.000049] [figure_get $figures err_1k_mv_avg $path]
check log_absent [expr {[figure_get $figures pm_deg $path] eq ""}]
set figures [figures_read $cases/datasheet_run/spec/offset/tt_sample_1/run.log]
check log_sign [near [figure_get $figures vos_before_uv $path] -4210] [figure_get $figures vos_before_uv $path]
fails log_missing {figures_read $cases/datasheet_nothing.log} "*missing*"
set figures [figures_read $cases/datasheet_bad_run.log]
fails datasheet_bad_run {figure_get $figures err_1k_mv $cases/datasheet_bad_run.log} "*no number*"

# the sweep
set points [sweep_read $cases/datasheet_sweep/spec/calsweep/tt/sweep.txt]
check sweep_count [expr {[llength $points] == 24}] [llength $points]
check sweep_first [expr {[lrange $points 0 3] eq {-20000 -1500.0 0 0}}] [lrange $points 0 3]
check sweep_inside [expr {[lrange $points 8 11] eq {-150 -35.2 127 1}}] [lrange $points 8 11]
fails sweep_missing {sweep_read $cases/datasheet_nothing.txt} "*missing*"
foreach bad [lsort [glob $cases/datasheet_bad_sweep_*.txt]] {
    fails [file rootname [file tail $bad]] {sweep_read $bad} "datasheet: *"
}

# table.md against the configuration
set config [config_read $cases/datasheet_config.toml [pwd]]
set specs [config_entries $config spec]
check config_rows [expr {[llength $specs] == 5 && [llength [config_entries $config corner]] == 2}]
check config_array [expr {[dict get [lindex $specs 2] corners] eq {tt ss_hot}}] [lindex $specs 2]
check config_table [expr {[dict get [dict get [lindex $specs 1] at] rsens] eq {1e3 1e5}}] [lindex $specs 1]
set statuses [statuses_match [table_read $cases/datasheet_run/spec/table.md] $specs table]
check table_status [expr {[dict get $statuses residual_offset] eq "missed on the schematic" && [dict get $statuses main] eq "met on the schematic" && ![dict exists $statuses model_agreement]}] $statuses
fails table_missing {table_read $cases/datasheet_nothing.md} "*missing*"
fails datasheet_bad_table_cells {table_read $cases/datasheet_bad_table_cells.md} "*eight cells*"
fails datasheet_bad_table_row {statuses_match [table_read $cases/datasheet_bad_table_row.md] $specs table} "*no \\\[\\\[spec\\\]\\\]*"

# signoff's report
set items [report_items [text_of $cases/datasheet_report.json]]
check report_items [expr {[dict get $items quiescent] eq "1 of 1 runs gave no value: at tt, no line 'iq_ua = number' was printed"}] $items

# waveforms and the controller's timing
fails datasheet_bad_loop_gain {wave_read $cases/datasheet_bad_loop_gain.txt {frequency loop_gain_db loop_phase_deg}} "*columns*"
check rtl_timing [expr {[rtl_timing rtl/arostat_ctrl.sv] eq {8 2}}] [rtl_timing rtl/arostat_ctrl.sv]

# the wait after done: done crosses half of en's level at 1.005 ms; the sensor
# enters the band from below at 1.2 ms, leaves it above at 1.5 ms and stays in
# it from 1.705 ms to the end of the 1 kOhm step (the 10 kOhm step after it
# starts outside the band)
set columns {wave_time sensor ota_out code done en rsens}
lassign [settle_after_done [wave_read $cases/datasheet_settle_wave.txt $columns] test] wait rsens why
check settle_wait [expr {[near $wait 0.700e-3] && [near $rsens 1000] && $why eq ""}] "$wait $rsens $why"
lassign [settle_after_done [wave_read $cases/datasheet_settle_never.txt $columns] test] wait rsens why
check settle_never [expr {$wait eq "" && [string match "not within 0.5 mV of vref at the end of the 1 kOhm step, * ms after done" $why]}] "$wait $why"
lassign [settle_after_done [wave_read $cases/datasheet_settle_no_done.txt $columns] test] wait rsens why
check settle_no_done [expr {$wait eq "" && $why eq "done did not rise"}] "$wait $why"
fails settle_no_en {settle_after_done [wave_read $cases/datasheet_settle_no_en.txt $columns] test} "*en never rises*"
fails settle_garbled {wave_read $cases/datasheet_bad_regulate_wave.txt $columns} "*no number*"
# the worst of several runs, in both orders; a run never within the band is
# worse than any wait, and a run without a waveform is left out
set short {tt 0.71e-3 1000.0 ""}
set long {ss_cold 1.04e-3 1000.0 ""}
set never {ff_hot "" 1000.0 "not within 0.5 mV of vref at the end of the 1 kOhm step, 1.50 ms after done"}
set none {ss_hot "" "" "no regulate_wave.txt"}
check settle_worst_order [expr {[lindex [settle_worst [list $short $long]] 0] eq "ss_cold"}]
check settle_worst_reversed [expr {[lindex [settle_worst [list $long $short]] 0] eq "ss_cold"}]
check settle_worst_never [expr {[lindex [settle_worst [list $never $long $none]] 0] eq "ff_hot"
    && [lindex [settle_worst [list $none $long $never]] 0] eq "ff_hot"}]
check settle_worst_none [expr {[settle_worst [list $none]] eq {}}]

# the held code's drift over seeds at tt: the greatest magnitude of the four
# figures, in either seed's order; the nominal run and planted runs are left out
proc drift_run {base figures} {
    foreach {folder values} $figures {
        file mkdir $base/spec/drift/$folder
        set channel [open $base/spec/drift/$folder/run.log w]
        foreach name {drift_cold_mv drift_hot_mv drift_up_mv drift_down_mv} value $values {
            puts $channel "$name = $value"
        }
        close $channel
    }
}
set ::corner_names {tt ss_hot}
set small {0.05 0.02 0.04 0.03}
set large {0.10 -0.30 0.20 0.15}
drift_run $out_dir/drift_a [list tt_sample_1 $large tt_sample_2 $small tt {0.8 0.8 0.8 0.8} tt_vos_plant_0.01 {0.9 0.9 0.9 0.9}]
drift_run $out_dir/drift_b [list tt_sample_1 $small tt_sample_2 $large ss_hot_sample_1 {0.7 0.7 0.7 0.7}]
set held_a [held_drift $out_dir/drift_a]
set held_b [held_drift $out_dir/drift_b]
check held_drift_order [expr {[near [lindex $held_a 0] 0.30] && [lindex $held_a 1] == 2}] $held_a
check held_drift_reversed [expr {[near [lindex $held_b 0] 0.30] && [lindex $held_b 1] == 2}] $held_b
check held_drift_none [expr {[held_drift $cases/datasheet_run] eq {}}]

# the generator on a copy of the run and sweep under tests/cases; a part
# missing must print "not run", a garbled or missing file must fail and write
# nothing
proc generate {name change} {
    global cases out_dir
    set base $out_dir/$name
    file mkdir $base
    file copy $cases/datasheet_run $base/run
    file copy $cases/datasheet_sweep $base/sweep
    eval $change
    set status [catch {exec tclsh doc/datasheet.tcl --run $base/run --sweep $base/sweep --out $base/out \
        --work $base/work --config $cases/datasheet_config.toml --pending $cases/datasheet_pending 2>@1} message]
    return [list $status $message $base]
}

lassign [generate whole {}] status message base
check whole_runs [expr {$status == 0}] $message
set sheet [text_of $base/out/datasheet.md]
check whole_generated [string match "<!-- Generated by doc/datasheet.tcl*" $sheet]
check whole_main [string match "*| main | worst settled \\\\|Vsens - Vref\\\\| |  | 0.052 | 0.052 | 0.081 | <= 0.5 | mV | met on the schematic | regulate at ss_hot, tt | extracted core |*" $sheet]
check whole_at [string match "*| phase_margin | loop phase margin | Rsens 1 kOhm | 103.7 | 105.2 | 105.2 |*" $sheet]
check whole_seeds [string match "*| residual_offset | * | 20.1 | - | 160.8 | <= 150 | uV | missed on the schematic | offset at tt (2 seeds), ss_hot (1 seed) |*" $sheet]
check whole_pending [string match "*| model_agreement | * | not run, pending | model |*" $sheet]
check whole_drift [string match "*### Held code against temperature*Not run:*" $sheet]
check whole_sweep [string match "*Worst inside the span: 88.4 uV at tt. Offsets inside the span left above 150 uV: 0 at tt. Not run: ss_hot, ss_cold.*" $sheet]
check whole_cal [string match "*| tt | 805 | 127 |*" $sheet]
check whole_not_measured [string match "*| quiescent | * | not measured | regulate | extracted core |*" $sheet]
check whole_sim [string match "*signoff sim runs of commit * (a partial run: it has no report.json)*" $sheet]
check whole_done_pin [string match "*| done | output | code held and loop closed, not the sensor settled: the sensor was not within 0.5 mV of vref at the end of the 1 kOhm step, * ms after done (the one regulate run, at tt; not measured at ss_hot: no regulate_wave.txt;*" $sheet]
check whole_done_table [string match "*| ss_hot | 805 | 130 | no regulate_wave.txt |*| tt | 805 | 127 | not within 0.5 mV of vref*" $sheet]
check whole_held [string match "*flat in temperature, but the OTA's own offset can still move after calibration (bench drift at tt: not run in this run).*" $sheet]

# a run with its waveform and drift seeds: the wait and the drift in the text
lassign [generate settled {
    file copy -force $cases/datasheet_settle_wave.txt $base/run/spec/regulate/tt/regulate_wave.txt
    drift_run $base/run [list tt_sample_1 $::large tt_sample_2 $::small]
}] status message base
set sheet [text_of $base/out/datasheet.md]
check settled_pin [expr {$status == 0 && [string match "*| done | output | * up to 0.70 ms after done (1 kOhm with 10 pF of lead, bench regulate, the one regulate run, at tt; not measured at ss_hot: no regulate_wave.txt; * commit *; transistors, the core extracted and the other blocks schematic) |*" $sheet]}] $message
check settled_table [string match "*| tt | 805 | 127 | 0.70 |*" $sheet]
check settled_held [string match "*but the OTA's own offset can still move after calibration, by up to 0.30 mV over 2 seeds between -40 and 85 C (bench drift at tt;*" $sheet]

# the run's commit, where it is not the checkout's: named in the text; a word
# that is no hash fails
set base $out_dir/settled
set status [catch {exec tclsh doc/datasheet.tcl --run $base/run --sweep $base/sweep --out $base/commit_out \
    --work $base/commit_work --config $cases/datasheet_config.toml --pending $cases/datasheet_pending --commit abc1234 2>@1} message]
check commit_named [expr {$status == 0 && [string match "*signoff sim runs of commit abc1234 in*" [text_of $base/commit_out/datasheet.md]]}] $message
set status [catch {exec tclsh doc/datasheet.tcl --run $base/run --sweep $base/sweep --out $base/nohash_out \
    --work $base/nohash_work --config $cases/datasheet_config.toml --pending $cases/datasheet_pending --commit main 2>@1} message]
check commit_no_hash [expr {$status != 0 && [string match "*no commit hash*" $message] && ![file exists $base/nohash_out/datasheet.md]}] $message

lassign [generate report {file copy $cases/datasheet_report.json $base/run/report.json}] status message base
set sheet [text_of $base/out/datasheet.md]
check report_verdict [expr {$status == 0 && [string match "*verdict SIGNOFF OPEN*" $sheet]
    && [string match "*- quiescent: 1 of 1 runs gave no value: at tt*" $sheet]}] $message
foreach plot {settled_error loop_gain calibration offset_trim load_step model_sweep} {
    set png $base/out/$plot.png
    set size [expr {[file exists $png] ? [file size $png] : 0}]
    check whole_$plot [expr {$size > 1000 && $size < 60000 && [string match "*tEXtComment*Generated by doc/datasheet.tcl*" [text_of $png]]}] "$size bytes"
}
check whole_no_drift_png [expr {![file exists $base/out/drift.png]}]

# the load step 1 us after the step: (1.0435 - 1) V in mV
set step ""
foreach line [split [text_of $base/work/load_step.dat] \n] {
    if {[llength $line] == 3 && [string is double -strict [lindex $line 0]] && abs([lindex $line 0] - 1.0) < 1e-6} {
        set step [lindex $line 1]
    }
}
check load_step_value [expr {$step ne "" && abs($step - 43.5) < 1e-6}] $step

# parts missing: printed as not run
lassign [generate no_sweep {file delete -force $base/sweep}] status message base
set sheet [text_of $base/out/datasheet.md]
check no_sweep [expr {$status == 0 && [string match "*### Model calibration sweep*Not run: $base/sweep/spec/calsweep is missing*" $sheet]}] $message
lassign [generate no_regulate_tt {file delete -force $base/run/spec/regulate/tt}] status message base
set sheet [text_of $base/out/datasheet.md]
check no_regulate_tt [expr {$status == 0 && [string match "*### Calibration at tt*Not run: $base/run holds no run of bench regulate at tt.*" $sheet]
    && [file exists $base/out/settled_error.png] && ![file exists $base/out/calibration.png]}] $message
lassign [generate no_wave {file delete $base/run/spec/regulate/tt/regulate_wave.txt}] status message base
set sheet [text_of $base/out/datasheet.md]
check no_wave [expr {$status == 0 && [string match "*Not run: the run of bench regulate at tt wrote no regulate_wave.txt.*" $sheet]}] $message

# garbled or missing files: the generator fails and writes nothing
set bad_cases [list \
    values_missing {file delete $base/run/spec/values.csv} \
    table_missing {file delete $base/run/spec/table.md} \
    run_log_missing {file delete $base/run/spec/regulate/ss_hot/run.log} \
    sweep_missing {file delete $base/sweep/spec/calsweep/tt/sweep.txt} \
    run_missing {file delete -force $base/run} \
    folder_unknown {file mkdir $base/run/spec/regulate/nocorner}]
foreach bad [lsort [glob $cases/datasheet_bad_*]] {
    set name [file rootname [file tail $bad]]
    switch -glob -- $name {
        *_values_* {set target run/spec/values.csv}
        *_table_* {set target run/spec/table.md}
        *_report {set target run/report.json}
        *_run {set target run/spec/regulate/tt/run.log}
        *_sweep_* {set target sweep/spec/calsweep/tt/sweep.txt}
        *_loop_gain {set target run/spec/loop/tt_rsens_1000.0/loop_gain.txt}
        *_regulate_wave {set target run/spec/regulate/ss_hot/regulate_wave.txt}
        default {set target ""}
    }
    if {$target eq ""} {
        check $name 0 "(no place for this case in the run)"
        continue
    }
    lappend bad_cases $name "file copy -force [file normalize $bad] \$base/$target"
}
foreach {name change} $bad_cases {
    lassign [generate fail_$name $change] status message base
    check fail_$name [expr {$status != 0 && [string match "*datasheet: *" $message] && ![file exists $base/out/datasheet.md]}] "(exit $status: $message)"
}

puts "datasheet_test: [expr {$count - [llength $misses]}] of $count as expected"
if {[llength $misses]} {
    puts "datasheet_test: missed: [join $misses {, }]"
    exit 1
}
