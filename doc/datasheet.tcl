#!/usr/bin/env tclsh

proc fail {message} {
    return -code error "datasheet: $message"
}

proc read_file {path what} {
    if {![file isfile $path]} {
        fail "$what $path is missing"
    }
    if {[catch {open $path r} channel]} {
        fail "$what $path cannot be read: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc is_number {word} {
    expr {[string is double -strict $word] && ![string match -nocase *nan* $word]
          && ![string match -nocase *inf* $word]}
}

# figures of a run's log

# name = value lines, as meas and print write them; a value that is no number
# is kept as such, so that asking for it fails
proc figures_read {path} {
    set figures [dict create]
    foreach line [split [read_file $path "run log"] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line - name value]} {
            regsub {,-?0\.0*e\+00$} $value {} value
            dict set figures [string tolower $name] $value
        }
    }
    return $figures
}

# one figure, or "" where the run printed none (the run failed)
proc figure_get {figures name path} {
    if {![dict exists $figures $name]} {
        return ""
    }
    set value [dict get $figures $name]
    if {![is_number $value]} {
        fail "$path: $name = $value is no number"
    }
    return $value
}

# a run folder's figures: run.log, or command.log for a command bench
proc run_figures {folder} {
    if {![file exists $folder/run.log] && [file exists $folder/command.log]} {
        return [figures_read $folder/command.log]
    }
    return [figures_read $folder/run.log]
}

# signoff's tables

proc csv_split {line path} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $line $i]
        if {$quoted} {
            if {$c eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field \"
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $c
            }
        } elseif {$c eq "\""} {
            set quoted 1
        } elseif {$c eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $c
        }
    }
    if {$quoted} {
        fail "$path: an open quote in: $line"
    }
    lappend fields $field
    return $fields
}

# where a value was made: corner, conditions (name=value ...), sample, statistic
proc where_parse {where path} {
    if {![regexp {^([\w.+-]+)((?: [\w.+-]+=[^\s,]+)*)(?: sample (\d+))?(?:, (.+))?$} $where - corner at sample statistic]} {
        fail "$path: cannot read the place '$where'"
    }
    return [dict create corner $corner at [string trim $at] sample $sample statistic $statistic]
}

proc values_read {path} {
    set lines [split [string trim [read_file $path "values table"]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "$path: the header is not row,where,value,unit,netlist"
    }
    set records {}
    foreach line [lrange $lines 1 end] {
        set line [string trimright $line \r]
        set fields [csv_split $line $path]
        if {[llength $fields] != 5} {
            fail "$path: not five fields in: $line"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^\w[\w.+-]*$} $row]} {
            fail "$path: no row name in: $line"
        }
        if {![is_number $value]} {
            fail "$path: the value of $row at $where is no number: $value"
        }
        set place [where_parse $where $path]
        lappend records [dict merge $place [dict create row $row where $where value $value unit $unit netlist $netlist]]
    }
    return $records
}

proc markdown_cells {line} {
    set line [string trim $line]
    if {![string match "|*|" $line]} {
        return {}
    }
    set cells {}
    set cell ""
    set length [string length $line]
    for {set i 1} {$i < $length} {incr i} {
        set c [string index $line $i]
        if {$c eq "\\" && [string index $line [expr {$i + 1}]] eq "|"} {
            append cell |
            incr i
        } elseif {$c eq "|"} {
            lappend cells [string trim $cell]
            set cell ""
        } else {
            append cell $c
        }
    }
    return $cells
}

proc table_read {path} {
    set lines [split [string trim [read_file $path "table"]] \n]
    set header {Row Limit Worst Unit Where Least Greatest Status}
    if {[markdown_cells [lindex $lines 0]] ne $header || ![string match "|---*" [lindex $lines 1]]} {
        fail "$path: the header is not signoff's ([join $header {, }])"
    }
    set entries {}
    foreach line [lrange $lines 2 end] {
        set cells [markdown_cells $line]
        if {[llength $cells] != 8} {
            fail "$path: not eight cells in: $line"
        }
        lassign $cells about limit worst unit where least greatest status
        foreach number [list $worst $least $greatest] {
            if {$number ne "" && ![is_number $number]} {
                fail "$path: $number is no number in: $line"
            }
        }
        lappend entries [dict create about $about limit $limit status $status]
    }
    return $entries
}

# the configuration: [[spec]], [[corner]] and [[bench]] tables of the
# configuration and its included files

proc toml_value {text path} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text - inner]} {
        return [subst -nocommands -novariables $inner]
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[is_number $text]} {
        return $text
    }
    if {[string index $text 0] eq "\[" && [string index $text end] eq "\]"} {
        set items {}
        foreach item [toml_split [string range $text 1 end-1]] {
            lappend items [toml_value $item $path]
        }
        return $items
    }
    if {[string index $text 0] eq "\{" && [string index $text end] eq "\}"} {
        set table [dict create]
        foreach item [toml_split [string range $text 1 end-1]] {
            if {![regexp {^\s*([\w.-]+)\s*=\s*(.+)$} $item - key value]} {
                fail "$path: cannot read '$item'"
            }
            dict set table $key [toml_value $value $path]
        }
        return $table
    }
    fail "$path: cannot read the value '$text'"
}

# items of an array or inline table, split at the commas of the outer level
proc toml_split {text} {
    set items {}
    set item ""
    set depth 0
    set quoted 0
    foreach c [split $text ""] {
        if {$quoted} {
            append item $c
            if {$c eq "\""} {set quoted 0}
            continue
        }
        switch -- $c {
            "\"" {set quoted 1}
            "\[" - "\{" {incr depth}
            "\]" - "\}" {incr depth -1}
        }
        if {$c eq "," && $depth == 0} {
            if {[string trim $item] ne ""} {lappend items $item}
            set item ""
        } else {
            append item $c
        }
    }
    if {[string trim $item] ne ""} {
        lappend items $item
    }
    return $items
}

proc toml_strip_comment {line} {
    set quoted 0
    set i 0
    foreach c [split $line ""] {
        if {$c eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$c eq "#" && !$quoted} {
            return [string range $line 0 [expr {$i - 1}]]
        }
        incr i
    }
    return $line
}

# {tables {KIND {entry ...}} top {key value}}, included files first
proc config_read {path root} {
    set tables [dict create]
    set top [dict create]
    set current ""
    set entry {}
    set in_section 0
    set pending_line ""
    foreach line [split [read_file $path configuration] \n] {
        set line [string trim [toml_strip_comment $line]]
        if {$pending_line ne ""} {
            set line "$pending_line $line"
            set pending_line ""
        }
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[([\w.]+)\]\]$} $line - kind]} {
            if {$current ne ""} {dict lappend tables $current $entry}
            set current $kind
            set entry [dict create]
        } elseif {[regexp {^\[([\w.]+)\]$} $line - kind]} {
            if {$current ne ""} {dict lappend tables $current $entry}
            set current ""
            set in_section 1
        } elseif {[regexp {^([\w.-]+)\s*=\s*(.+)$} $line - key value]} {
            # an array that runs on over lines
            set open [expr {[regexp -all {\[} $value] - [regexp -all {\]} $value]}]
            if {$open > 0} {
                set pending_line $line
                continue
            }
            set value [toml_value $value $path]
            if {$current ne ""} {
                dict set entry $key $value
            } elseif {!$in_section} {
                dict set top $key $value
            }
        } else {
            fail "$path: cannot read the line '$line'"
        }
    }
    if {$pending_line ne ""} {
        fail "$path: an array is not closed"
    }
    if {$current ne ""} {
        dict lappend tables $current $entry
    }
    set merged [dict create]
    if {[dict exists $top include]} {
        foreach included [dict get $top include] {
            set inner [config_read [file join $root $included] $root]
            dict for {kind entries} [dict get $inner tables] {
                foreach one $entries {dict lappend merged $kind $one}
            }
        }
    }
    dict for {kind entries} $tables {
        foreach one $entries {dict lappend merged $kind $one}
    }
    return [dict create tables $merged top $top]
}

proc config_entries {config kind} {
    set tables [dict get $config tables]
    if {[dict exists $tables $kind]} {
        return [dict get $tables $kind]
    }
    return {}
}

proc option {entry key {default ""}} {
    if {[dict exists $entry $key]} {
        return [dict get $entry $key]
    }
    return $default
}

# the limit as signoff's table writes it, to match its rows
proc limit_words {spec} {
    set words {}
    foreach {word key} {least min most max} {
        if {[dict exists $spec $key]} {
            set bar [dict get $spec $key]
            lappend words "at $word [format %.7g $bar]"
        }
    }
    if {![llength $words]} {
        return "no limit"
    }
    return [join $words ", "]
}

# table.md's lines, matched in order to the rows of the configuration: {name status ...}
proc statuses_match {entries specs path} {
    set result [dict create]
    foreach entry $entries {
        set found ""
        foreach spec $specs {
            set row [dict get $spec name]
            set about [option $spec about $row]
            if {![dict exists $result $row] && $about eq [dict get $entry about]
                && [limit_words $spec] eq [dict get $entry limit]} {
                set found $row
                break
            }
        }
        if {$found eq ""} {
            fail "$path: the row '[dict get $entry about]' ([dict get $entry limit]) is in no \[\[spec\]\] of the configuration"
        }
        dict set result $found [dict get $entry status]
    }
    return $result
}

# signoff's words on each row of the spec check: {ROW text}
proc report_items {text} {
    set items [dict create]
    foreach {- name text} [regexp -all -inline {"name":\s*"([^"]+)",\s*"status":\s*"\w+",\s*"text":\s*"((?:[^"\\]|\\.)*)"} $text] {
        dict set items $name [subst -nocommands -novariables $text]
    }
    return $items
}

# pending rows: {ROW reason}, for keys NAME:spec:ROW
proc pending_read {path} {
    set rows [dict create]
    foreach line [split [read_file $path "pending list"] \n] {
        if {[regexp {^([\w*.+-]+):spec:([\w*.+-]+)\s+(.*)$} [string trim $line] - name row reason]} {
            dict set rows $row [string trim $reason]
        }
    }
    return $rows
}

proc pending_reason {pending row} {
    dict for {pattern reason} $pending {
        if {[string match $pattern $row]} {
            return $reason
        }
    }
    return ""
}

# least, typical (tt, no sample, no statistic) and greatest of {where value ...}
proc pick {places path} {
    set least ""
    set greatest ""
    set typical ""
    foreach {where value} $places {
        if {![is_number $value]} {
            fail "$path: the value at $where is no number: $value"
        }
        if {$least eq "" || $value < $least} {set least $value}
        if {$greatest eq "" || $value > $greatest} {set greatest $value}
        set place [where_parse $where $path]
        if {[dict get $place corner] eq "tt" && [dict get $place sample] eq ""} {
            set typical $value
        }
    }
    return [list $least $typical $greatest]
}

proc number_text {value} {
    if {$value eq ""} {
        return "-"
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude != 0 && ($magnitude >= 1e5 || $magnitude < 1e-3)} {
        return [format %.3g $value]
    }
    return [format %.4g $value]
}

# the model's sweep: {offset_uv residual_uv code inside ...}
proc sweep_read {path} {
    set points {}
    set number 0
    foreach line [split [read_file $path "sweep"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            fail "$path:$number: not four fields (offset_uv residual_uv code inside): $line"
        }
        lassign $fields offset residual code inside
        if {![is_number $offset] || ![is_number $residual]} {
            fail "$path:$number: offset or residual is no number: $line"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            fail "$path:$number: the code is not 0 to 255: $line"
        }
        if {$inside ni {0 1}} {
            fail "$path:$number: inside is not 0 or 1: $line"
        }
        lappend points $offset $residual $code $inside
    }
    if {![llength $points]} {
        fail "$path: no offset in the sweep"
    }
    return $points
}

# a wrdata file: {names rows}, each row a list of numbers
proc wave_read {path names} {
    set lines [split [string trim [read_file $path "waveform"]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        fail "$path: the columns are '$header', not '$names'"
    }
    set rows {}
    set count [llength $names]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            fail "$path: not $count columns in: $line"
        }
        foreach field $fields {
            if {![is_number $field]} {
                fail "$path: $field is no number in: $line"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        fail "$path: fewer than two points"
    }
    return $rows
}

# the controller's timing parameters, from its source
proc rtl_timing {path} {
    set text [read_file $path "controller source"]
    if {![regexp {parameter\s+int\s+W\s*=\s*(\d+)} $text - width]
        || ![regexp {localparam\s+int\s+SETTLE\s*=\s*(\d+)} $text - settle]} {
        fail "$path: no parameter W or localparam SETTLE"
    }
    return [list $width $settle]
}

# folders of one bench in a run, each {folder corner at sample}: the folder's
# name is the corner, then _NAME_VALUE for each condition, then _sample_N
proc run_folders {run bench} {
    set found {}
    set corners [lsort -decreasing -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} $::corner_names]
    foreach folder [lsort -dictionary [glob -nocomplain -type d $run/spec/$bench/*]] {
        set name [file tail $folder]
        set corner ""
        foreach known $corners {
            if {$name eq $known || [string match ${known}_* $name]} {
                set corner $known
                break
            }
        }
        set rest [string range $name [string length $corner] end]
        set sample ""
        regexp {^(.*)_sample_(\d+)$} $rest - rest sample
        if {$corner eq "" || ![regexp {^(_[a-z]\w*?_[-+\w.]+)*$} $rest]} {
            fail "$folder: the folder's name is not CORNER\[_NAME_VALUE\]\[_sample_N\] with a corner of the configuration"
        }
        lappend found [list $folder $corner $rest $sample]
    }
    return $found
}

# where a bench's figures come from
proc bench_source {run bench} {
    switch -- $bench {
        model - calsweep {return "model"}
        logic - reset {return "RTL"}
        flow {return "gate level"}
    }
    foreach entry [run_folders $run $bench] {
        set folder [lindex $entry 0]
        if {![file exists $folder/run.sp]} {
            continue
        }
        set deck [regsub -all {\n\+} [read_file $folder/run.sp deck] " "]
        set cells ""
        if {[file exists $folder/cells.spice]} {
            set cells [read_file $folder/cells.spice netlist]
        }
        set uses_core [regexp -nocase -line {^x\S*\s.*\s(core|arostat)\s*$} $deck]
        if {$uses_core && [regexp -line {^\*\s*core, extracted} $cells]} {
            return "extracted core"
        }
        return "schematic"
    }
    return ""
}

# plots

proc gnuplot_run {script variables png work} {
    set setting {}
    dict for {name value} $variables {
        lappend setting "$name='[string map {' ''} $value]'"
    }
    file delete $png
    set saved [array get ::env HOME]
    set ::env(HOME) [file normalize $work]
    set status [catch {exec gnuplot -e [join $setting "; "] $script 2>@1} message]
    array unset ::env HOME
    array set ::env $saved
    if {$status} {
        fail "gnuplot $script: $message"
    }
    if {![file exists $png]} {
        fail "gnuplot $script wrote no $png"
    }
    png_label $png "Generated by doc/datasheet.tcl (make datasheet) with gnuplot from [dict get $variables source]"
}

# a tEXt chunk after IHDR, so that the picture says what made it
proc png_label {png text} {
    set channel [open $png rb]
    set data [read $channel]
    close $channel
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $data 12 15] ne "IHDR"} {
        fail "$png is no PNG"
    }
    set body "Comment\x00[encoding convertto iso8859-1 $text]"
    set chunk [binary format I [string length $body]]tEXt$body
    append chunk [binary format I [zlib crc32 tEXt$body]]
    set channel [open $png wb]
    puts -nonewline $channel [string range $data 0 32]$chunk[string range $data 33 end]
    close $channel
}

proc data_write {path header blocks} {
    set channel [open $path w]
    puts $channel "# generated by doc/datasheet.tcl for the datasheet's plots"
    puts $channel "# $header"
    set first 1
    foreach block $blocks {
        if {!$first} {puts $channel "\n"}
        set first 0
        foreach line $block {puts $channel $line}
    }
    close $channel
}

# main: a part that the run or the sweep does not hold is printed as not run,
# but a file that is there and cannot be read, or a run folder without its log,
# is an error, and then nothing reaches the output folder

proc usage {} {
    fail "usage: tclsh doc/datasheet.tcl \[--run DIR\] \[--sweep DIR\] \[--out DIR\] \[--work DIR\] \[--config FILE\] \[--pending FILE\] \[--commit HASH\]"
}

proc main {argv} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set settings [dict create --run build/signoff/arostat --sweep build/calsweep --out doc --work build/datasheet \
                      --config signoff/arostat.toml --pending signoff/pending --commit ""]
    if {[llength $argv] % 2} {usage}
    foreach {key value} $argv {
        if {![dict exists $settings $key]} {usage}
        dict set settings $key $value
    }
    set run [dict get $settings --run]
    set sweep [dict get $settings --sweep]
    set out [dict get $settings --out]
    set work [dict get $settings --work]
    if {[catch {exec gnuplot --version} version]} {
        fail "gnuplot is missing (Debian's gnuplot-nox): $version"
    }
    file delete -force $work
    file mkdir $out $work

    # the run
    if {![file isdirectory $run]} {
        fail "no run folder $run"
    }
    set config [config_read [dict get $settings --config] $root]
    set specs [config_entries $config spec]
    set corners [config_entries $config corner]
    set ::corner_names {}
    foreach corner $corners {lappend ::corner_names [dict get $corner name]}
    set values [values_read $run/spec/values.csv]
    set statuses [statuses_match [table_read $run/spec/table.md] $specs $run/spec/table.md]
    set pending [pending_read [dict get $settings --pending]]
    # the run's commit: --commit where the run was made from another commit
    # than the checkout's, else the checkout's HEAD
    set commit [dict get $settings --commit]
    if {$commit eq ""} {
        set commit [string trim [exec git rev-parse --short HEAD]]
    } elseif {![regexp {^[0-9a-f]{7,40}$} $commit]} {
        fail "--commit $commit is no commit hash"
    }
    set ::report_items [dict create]
    if {[file exists $run/report.json]} {
        set report [read_file $run/report.json report]
        if {![regexp {"verdict":\s*"(\w+)"} $report - verdict]} {
            fail "$run/report.json: no verdict"
        }
        set ::report_items [report_items $report]
        if {[regexp {"commit":\s*"([0-9a-f]+)"} $report - recorded]} {
            set commit [string range $recorded 0 6]
        }
        set run_name "the signoff run of commit $commit (signoff/arostat.toml, verdict SIGNOFF $verdict, in $run)"
        set run_short "signoff run, commit $commit"
    } else {
        set run_name "signoff sim runs of commit $commit in $run (a partial run: it has no report.json)"
        set run_short "signoff sim in $run, commit $commit"
    }

    set lines {}
    set plots {}
    set ::context [dict create run $run sweep $sweep out $out work $work run_short $run_short root $root]

    set ::settle [settle_runs $run]
    set held [held_drift $run]
    set ::held_words "the OTA's own offset can still move after calibration (bench drift at tt: not run in this run)"
    if {[llength $held]} {
        lassign $held worst count
        set ::held_words "the OTA's own offset can still move after calibration, by up to [format %.2f $worst] mV over $count [expr {$count == 1 ? "seed" : "seeds"}] between -40 and 85 C (bench drift at tt; $run_short"
        foreach row {drift_cold drift_hot drift_up drift_down} {
            if {[pending_reason $pending $row] ne ""} {
                append ::held_words "; unmet, in signoff/pending"
                break
            }
        }
        append ::held_words ")"
    }
    design_text lines
    conditions_text lines $corners
    electrical_text lines $specs $values $statuses $pending $run $run_name
    timing_text lines $run $values
    set drawn [plots_text lines $run $sweep $corners]
    beyond_text lines

    # nothing reaches the output folder until every part has been read
    set channel [open $work/datasheet.md w]
    puts $channel "<!-- Generated by doc/datasheet.tcl (make datasheet) from $run and $sweep; edit the generator, not this file. -->"
    puts $channel [join $lines \n]
    close $channel
    file copy -force $work/datasheet.md $out/datasheet.md
    dict for {plot made} $drawn {
        if {$made} {
            file copy -force $work/$plot.png $out/$plot.png
        } else {
            file delete $out/$plot.png
        }
    }
    puts "datasheet: wrote $out/datasheet.md from $run_name"
}

proc design_text {name} {
    upvar $name lines
    lappend lines "# arostat: sensor-bias IP for IHP SG13G2" ""
    lappend lines \
        "Arostat holds 1.000 V across a metal-oxide gas sensor of 1 kOhm to 10 MOhm, whose current (1 mA down to 100 nA) carries the reading." \
        "An OTA compares the sensor's top node, returned on its own sense line, with the reference and drives an NMOS source follower into the sensor." \
        "The OTA's own offset is trimmed at every power-up, and the main figure is the sensor-voltage error after that calibration, 0.5 mV at most." \
        "" \
        "The OTA is a two-stage Miller amplifier with a PMOS input pair in weak inversion, whose tail comes from a constant-gm bias; the trim step, vref over a ratio of resistors, is flat in temperature, but $::held_words." \
        "The loop crosses over at a few kilohertz, well below the follower's pole at 100 nA and 10 pF of lead, and the follower carries a current limit near 2.5 mA for a shorted sensor." \
        "" \
        "An 8-bit binary-weighted current DAC with a half cell steers its current between the two sides of the first stage's load, so the trim spans more than 15 mV each way of the input offset." \
        "At power-up the SystemVerilog controller holds the follower off, opens the Miller capacitor, ties both OTA inputs to the reference and searches the code bit by bit through a latched comparator on the OTA output." \
        "It then holds the code, restores compensation and closes the loop. The half cell makes the search round rather than truncate, so half a step of the trim is left at most." \
        "The controller runs on the 1.2 V logic supply, and 13 level shifters carry its outputs to the 3.3 V domain. With the logic supply absent, each shifter is pulled to its safe level." \
        ""
    lappend lines "## Block diagram" "" "```" \
        {                                                      vdd (3.3 V)} \
        { vref ───────────────────────────► inp ┌────────────┐   │} \
        {   └──[tg_tie]──┐                      │ ota (core) │ ┌─┴──────────┐} \
        { sense ─[tg_run]┴─────────────────► inn│ pair, load◄┼─┤ trimdac    │ 8 b + half cell,} \
        {   ▲                                   │ stage 2    │ │ (in core)  │ steered} \
        {   │                                   │ Cc, Rz [sw]│ └────────────┘} \
        {   │                                   └─────┬──────┘} \
        {   │                                    out  ├──[tg_fol]──► gate ┐ follower + current limit} \
        {   │                                         │          pull-down│} \
        {   │         force ◄─────────────────────────┼───────────────────┘ (NMOS source)} \
        {   │           └── lead 10 pF ──┬── sensor ── vss} \
        {   └────────────────────────────┘} \
        { vthr ───────► comparator (preamp + latch) ◄── out ;  strobe ─► ; ─► cmp (vddd levels)} \
        { vref, ibias (1 uA) ─► bias ─► trim DAC (I_lsb = vref / 1024 R_t), comparator,} \
        {                       │          follower limit} \
        {                       └─ tailgen (constant-gm, rppd) ─► OTA tail and stage 2} \
        { vdddet, vddgood ─► safe states, vdd_ok} \
        { arostat_ctrl (SV, 1.2 V cells) ─► sg13g2_buf_1 ─► 13 level shifters ─► t0..t7, th, tie,} \
        {                                                              cc_on, fol_on, strobe} \
        {                                ◄─ cmp, vdd_ok (shifted down)} \
        "```" ""
    lappend lines "## Pins" "" \
        "The analog top \`arostat\` (cells/arostat.spice):" "" \
        "| pin | direction | level | function |" \
        "|---|---|---|---|" \
        "| vdd | supply | 3.0 to 3.6 V | analog supply |" \
        "| vss | supply | 0 V | ground |" \
        "| vddd | supply | 1.08 to 1.32 V | logic supply of the level shifters' inputs and the comparator's output |" \
        "| vref | input | 1.000 V | reference, the sensor voltage to be held; the trim step is vref over a resistor |" \
        "| vthr | input | about 1.74 V | comparator threshold, the follower's gate level at 100 kOhm |" \
        "| ibias | input | 1 uA | bias current into the pin, from a source at vdd |" \
        "| force | output | 1.000 V | follower source, to the sensor's top through the lead |" \
        "| sense | input | 1.000 V | Kelvin line from the sensor's top node to the OTA's inverting input |" \
        "| fol_on | input | vddd | enables the follower (0: gate held low) |" \
        "| tie | input | vddd | ties the OTA inputs to vref and opens the sense path |" \
        "| cc_on | input | vddd | connects the Miller capacitor |" \
        "| strobe | input | vddd | clocks the comparator's latch |" \
        "| th | input | vddd | side of the DAC's half cell (0 search, 1 run) |" \
        "| t0 to t7 | input | vddd | trim code |" \
        "| cmp | output | vddd | comparator decision (1: keep the trial bit) |" \
        "| vdd_ok | output | vddd | vdd-good detector with hysteresis |" \
        ""
    lappend lines "The controller \`arostat_ctrl\` (rtl/arostat_ctrl.sv, 1.2 V standard cells):" "" \
        "| pin | direction | function |" \
        "|---|---|---|" \
        "| clk | input | 100 kHz clock |" \
        "| rst_n | input | asynchronous reset, active low |" \
        "| en | input | enable, asynchronous (two-flop synchroniser); a rise starts a calibration |" \
        "| cmp | input | comparator decision, sampled on the edge that ends the strobe |" \
        "| vdd_ok | input | vdd good, asynchronous (two-flop synchroniser) |" \
        "| ovr | input | static strap: hold ovr_code and skip the search |" \
        "| ovr_code\[7:0\] | input | static strap: the code held when ovr is high |" \
        "| trim\[7:0\] | output | trim code, to t0 to t7 |" \
        "| th | output | half-cell side |" \
        "| tie | output | OTA inputs tied |" \
        "| cc_on | output | compensation connected |" \
        "| fol_on | output | follower enabled |" \
        "| strobe | output | comparator evaluates |" \
        "| done | output | code held and loop closed, not the sensor settled: [settle_words $::settle] |" \
        ""
}

proc conditions_text {name corners} {
    upvar $name lines
    lappend lines "## Operating conditions" "" \
        "| quantity | least | typical | greatest | unit |" \
        "|---|---|---|---|---|" \
        "| supply vdd | 3.0 | 3.3 | 3.6 | V |" \
        "| logic supply vddd | 1.08 | 1.2 | 1.32 | V |" \
        "| temperature | -40 | 27 | 85 | C |" \
        "| sensor resistance | 1 k | | 10 M | Ohm |" \
        "| lead capacitance | | 10 | | pF |" \
        "| reference vref | | 1.000 | | V |" \
        "| bias current ibias | | 1 | | uA |" \
        "| clock clk | | 100 | | kHz |" \
        "" \
        "The transistor figures below are simulated at these corners of the kit's models, as the locked limits name them:" "" \
        "| corner | MOS | vdd (V) | temperature (C) | resistors, capacitors | vddd (V) |" \
        "|---|---|---|---|---|---|"
    if {![llength $corners]} {
        fail "the configuration has no \[\[corner\]\]"
    }
    foreach corner $corners {
        set passives [option $corner res typical]
        set params [option $corner params {}]
        lappend lines "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | $passives | [option $params vddd -] |"
    }
    lappend lines ""
}

# the conditions of a row's group, in words
proc conditions_words {at} {
    set words {}
    foreach pair [split $at " "] {
        if {[regexp {^(\w+)=(.+)$} $pair - key value]} {
            if {$key eq "rsens" && [is_number $value]} {
                lappend words "Rsens [ohms_text $value]"
            } else {
                lappend words "$key $value"
            }
        }
    }
    return [join $words ", "]
}

proc ohms_text {value} {
    foreach {scale suffix} {1e9 G 1e6 M 1e3 k 1 ""} {
        if {abs($value) >= $scale} {
            return "[format %g [expr {$value / $scale}]] ${suffix}Ohm"
        }
    }
    return "[format %g $value] Ohm"
}

proc electrical_text {name specs values statuses pending run run_name} {
    upvar $name lines
    set notes {}
    set faults {}
    lappend lines "## Electrical characteristics" "" \
        "The figures come from $run_name." \
        "Min and max are taken over every corner and mismatch seed that the row names, typ is the typical corner (tt, 3.3 V, 27 C) without mismatch." \
        "Transistor benches simulate the core (the OTA with its trim DAC) from its extracted layout and every other block from its schematic." \
        "Sensor-voltage noise is an estimate from .noise, since the devices are silent in a transient." \
        "The status is signoff's own, which says \"on the schematic\" for every run that holds a block simulated from its schematic." \
        "" \
        "| row | parameter | conditions | min | typ | max | limit | unit | status | made by | source |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    set sources [dict create]
    foreach spec $specs {
        set row [dict get $spec name]
        set figure [option $spec figure]
        set bench [lindex [split $figure .] 0]
        set quantity [lindex [split $figure .] 1]
        set about [string map {| \\|} [option $spec about $row]]
        set limit [limit_text $spec]
        set unit [option $spec unit]
        set reason [pending_reason $pending $row]
        if {![dict exists $sources $bench]} {
            dict set sources $bench [bench_source $run $bench]
        }
        set source [dict get $sources $bench]
        if {$bench eq "noise"} {
            set source "$source, .noise estimate"
        }
        if {![dict exists $statuses $row]} {
            set status "not run"
            if {$reason ne ""} {
                set status "not run, pending"
                lappend notes "$row: $reason"
            }
            lappend lines "| $row | $about | | - | - | - | $limit | $unit | $status | $bench | |"
            continue
        }
        set status [dict get $statuses $row]
        if {$reason ne ""} {
            append status ", pending"
            lappend notes "$row: $reason"
        }
        set groups [dict create]
        foreach record $values {
            if {[dict get $record row] eq $row} {
                dict lappend groups [dict get $record at] [dict get $record where] [dict get $record value]
            }
        }
        if {![dict size $groups]} {
            lappend lines "| $row | $about | | - | - | - | $limit | $unit | $status | $bench | $source |"
            if {[dict exists $::report_items $row]} {
                lappend faults "$row: [dict get $::report_items $row]"
            }
            continue
        }
        dict for {at places} $groups {
            lassign [pick $places $run/spec/values.csv] least typical greatest
            if {$typical eq "" && [option $spec samples 0] > 0 && [option $spec statistic worst] eq "worst"} {
                set typical [typical_from_folder $run $bench $at $quantity]
            }
            set made [made_by $bench $places]
            lappend lines "| $row | $about | [conditions_words $at] | [number_text $least] | [number_text $typical] | [number_text $greatest] | $limit | $unit | $status | $made | $source |"
        }
    }
    lappend lines ""
    if {[llength $faults]} {
        lappend lines "Rows that the run did not measure, with signoff's reason:" ""
        foreach fault $faults {
            lappend lines "- [string map {| \\|} $fault]"
        }
        lappend lines ""
    }
    if {[llength $notes]} {
        lappend lines "Rows pending in signoff/pending, with the reasons given there:" ""
        foreach note $notes {
            lappend lines "- $note"
        }
        lappend lines ""
    }
}

proc limit_text {spec} {
    set words {}
    if {[dict exists $spec min]} {lappend words ">= [dict get $spec min]"}
    if {[dict exists $spec max]} {lappend words "<= [dict get $spec max]"}
    set text [join $words ", "]
    set statistic [option $spec statistic]
    if {$statistic ne "" && $statistic ne "worst"} {
        set text "$statistic $text"
    }
    if {[option $spec stretch 0]} {
        append text " (stretch)"
    }
    return $text
}

# a typical figure from the bench's nominal run at tt, where the row has only seeds
proc typical_from_folder {run bench at quantity} {
    set folder $run/spec/$bench/[regsub -all {[^\w.+-]} [string trim "tt $at"] _]
    if {![file isdirectory $folder]} {
        return ""
    }
    return [figure_get [run_figures $folder] $quantity $folder]
}

proc made_by {bench places} {
    set corners {}
    set samples [dict create]
    foreach {where value} $places {
        set place [where_parse $where $bench]
        set corner [dict get $place corner]
        if {$corner ni $corners} {lappend corners $corner}
        if {[dict get $place sample] ne ""} {
            dict incr samples $corner
        } elseif {[regexp {of (\d+) samples} [dict get $place statistic] - count]} {
            dict set samples $corner $count
        }
    }
    set words {}
    foreach corner $corners {
        if {[dict exists $samples $corner]} {
            set count [dict get $samples $corner]
            lappend words "$corner ($count [expr {$count == 1 ? "seed" : "seeds"}])"
        } else {
            lappend words $corner
        }
    }
    return "$bench at [join $words {, }]"
}

proc timing_text {name run values} {
    upvar $name lines
    lassign [rtl_timing rtl/arostat_ctrl.sv] width settle
    set search [expr {8 * ($width + 1)}]
    set done [expr {$settle + $search + 4}]
    lappend lines "## Calibration" "" \
        "A calibration starts when en rises with vdd_ok high, or when vdd_ok rises with en high. Each input passes a two-flop synchroniser, so the sequence starts on the third clock edge after the later of the two." \
        "Clocks below are of the 100 kHz clock, counted from that edge." "" \
        "| phase | what happens | clocks |" \
        "|---|---|---|" \
        "| reset or safe | fol_on 0, tie 1, cc_on 0, trim 128, th on the search side, strobe 0 | while rst_n, en or vdd_ok is low |" \
        "| settle | OTA open loop with its inputs tied, follower gate held low | $settle |" \
        "| search | per bit, MSB first: trial bit set, W = $width clocks of settling, one clock of strobe; the bit is kept when cmp is 1 | 8 x (W + 1) = $search |" \
        "| restore | th to its run side, then tie 0, cc_on 1 and fol_on 1, one clock apart | 4 |" \
        "| run | done 1, code held, loop closed; the sensor then settles: [settle_words $::settle] | until en or vdd_ok falls |" \
        "" \
        "Done rises $done clocks after the start ([expr {$done * 10}] us at 100 kHz), against the limit of 100 clocks (1 ms)." \
        "With ovr high the search is skipped, ovr_code is held with th on its run side, and done rises after 4 clocks." \
        ""
    set rows {}
    foreach entry [run_folders $run regulate] {
        lassign $entry folder corner at sample
        set figures [run_figures $folder]
        set label $corner
        if {$sample ne ""} {append label ", sample $sample"}
        set wait "-"
        foreach settled $::settle {
            if {[lindex $settled 0] eq $label} {
                lassign $settled - seconds - why
                if {$seconds eq ""} {
                    set wait $why
                } else {
                    set wait [format %.2f [expr {$seconds * 1e3}]]
                }
            }
        }
        lappend rows "| $label | [number_text [figure_get $figures cal_us $folder]] | [number_text [figure_get $figures code $folder]] | $wait |"
    }
    if {[llength $rows]} {
        lappend lines "Enable to done, and done to the sensor within 0.5 mV of vref, in the whole regulator with its controller (bench regulate, [dict get $::context run_short]; [source_words $run regulate]; en rises 200 us into the run, and the synchronisers add about 2.5 clocks to the $done; the wait is read from each run's regulate_wave.txt, 1 us steps, until the sensor stays within 0.5 mV to the end of the 1 kOhm step):" "" \
            "| run | cal_us (us) | code | done to within 0.5 mV (ms) |" "|---|---|---|---|" {*}$rows ""
    } else {
        lappend lines "Enable to done on transistors (bench regulate): not run in this run." ""
    }
}

# the plots, drawn in the work folder; returns {name drawn ...}
proc plots_text {name run sweep corners} {
    upvar $name lines
    set drawn {}
    lappend lines "## Typical curves" ""
    foreach plot {settled_error loop_gain calibration offset_trim load_step drift model_sweep} {
        set caption [plot_$plot $run $sweep $corners]
        lappend lines "### [lindex $caption 0]" ""
        if {[lindex $caption 1] ne ""} {
            lappend lines "!\[[lindex $caption 0]\]($plot.png)" ""
        }
        lappend drawn $plot [expr {[lindex $caption 1] ne ""}]
        lappend lines [lindex $caption 2] ""
    }
    lappend lines "### Layout of the core" "" "!\[core layout\](core.png)" "" \
        "The core (the OTA with its trim DAC) as drawn in Magic, from build/layout/core.gds (make layout_png). Its extraction is the netlist of the core in every transistor figure above." ""
    return $drawn
}

# each plot_* returns {title png caption}; png is "" when nothing was drawn
proc plot_done {png title caption} {
    return [list $title $png $caption]
}

proc plot_none {png title caption} {
    file delete $png
    return [list $title "" $caption]
}

proc source_words {run bench} {
    set source [bench_source $run $bench]
    if {$source eq "extracted core"} {
        return "transistors, the core extracted and the other blocks schematic"
    }
    return $source
}

proc plot_settled_error {run sweep corners} {
    set work [dict get $::context work]
    set png $work/settled_error.png
    set title "Settled error against sensor resistance"
    set blocks {}
    set titles {}
    set missing {}
    set steps {1k 1e3 10k 1e4 100k 1e5 1meg 1e6 10meg 1e7}
    foreach corner $corners {
        set corner [dict get $corner name]
        set folder $run/spec/regulate/$corner
        if {![file isdirectory $folder]} {
            lappend missing $corner
            continue
        }
        set figures [run_figures $folder]
        set block {}
        foreach {step ohms} $steps {
            set value [figure_get $figures err_${step}_mv $folder]
            if {$value ne ""} {lappend block "$ohms $value"}
        }
        if {![llength $block]} {
            lappend missing "$corner (no figure)"
            continue
        }
        lappend blocks $block
        lappend titles $corner
    }
    set high ""
    set folder $run/spec/regulate_100meg/tt
    if {[file isdirectory $folder]} {
        set high [figure_get [run_figures $folder] err_mv $folder]
    }
    if {![llength $blocks]} {
        return [plot_none $png $title "Not run: $run holds no nominal run of bench regulate."]
    }
    lappend blocks [expr {$high eq "" ? [list "1e8 NaN"] : [list "1e8 $high"]}]
    data_write $work/settled_error.dat "rsens_ohm error_mv, a block per corner, then 100 MOhm at tt" $blocks
    gnuplot_run doc/plots/settled_error.gp [dict create data $work/settled_error.dat out $png titles [join $titles] source $run] $png $work
    set caption "Settled |Vsens - Vref| after calibration at each sensor step, one curve per corner (bench regulate; 100 MOhm from bench regulate_100meg at tt; [dict get $::context run_short]; [source_words $run regulate])."
    if {$high eq ""} {append caption " The 100 MOhm point is not run."}
    if {[llength $missing]} {append caption " Not run: [join $missing {, }]."}
    return [plot_done $png $title $caption]
}

proc plot_loop_gain {run sweep corners} {
    set work [dict get $::context work]
    set png $work/loop_gain.png
    set title "Loop gain and phase at tt"
    set wanted {1e3 1e5 1e7 1e8}
    set found [dict create]
    foreach entry [run_folders $run loop] {
        lassign $entry folder corner at sample
        if {$corner ne "tt" || $sample ne "" || ![regexp {^_rsens_(.+)$} $at - ohms] || ![is_number $ohms]} {
            continue
        }
        foreach value $wanted {
            if {abs($ohms / $value - 1) < 1e-6} {dict set found $value $folder}
        }
    }
    set blocks {}
    set titles {}
    set missing {}
    foreach value $wanted {
        if {![dict exists $found $value]} {
            lappend missing [ohms_text $value]
            continue
        }
        set folder [dict get $found $value]
        if {![file exists $folder/loop_gain.txt]} {
            lappend missing "[ohms_text $value] (the run wrote no loop_gain.txt)"
            continue
        }
        set block {}
        foreach row [wave_read $folder/loop_gain.txt {frequency loop_gain_db loop_phase_deg}] {
            lappend block [join $row]
        }
        lappend blocks $block
        lappend titles [string map {" " ""} [ohms_text $value]]
    }
    if {![llength $blocks]} {
        return [plot_none $png $title "Not run: $run holds no run of bench loop at tt with its loop gain written."]
    }
    data_write $work/loop_gain.dat "frequency_hz gain_db phase_deg, a block per sensor resistance" $blocks
    gnuplot_run doc/plots/loop_gain.gp [dict create data $work/loop_gain.dat out $png titles [join $titles] source $run] $png $work
    set caption "Loop gain T = -v(top)/v(sense), broken at the sense pin with the code held at 128, at tt (bench loop; [dict get $::context run_short]; [source_words $run loop]). The phase margin is 180 degrees plus the phase where the gain crosses 0 dB."
    if {[llength $missing]} {append caption " Not run: [join $missing {, }]."}
    return [plot_done $png $title $caption]
}

proc regulate_wave {run} {
    set folder $run/spec/regulate/tt
    if {![file isdirectory $folder]} {
        return [list "" "$run holds no run of bench regulate at tt"]
    }
    if {![file exists $folder/regulate_wave.txt]} {
        return [list "" "the run of bench regulate at tt wrote no regulate_wave.txt"]
    }
    return [list [wave_read $folder/regulate_wave.txt {wave_time sensor ota_out code done en rsens}] ""]
}

# The wait after done: from done's rise until the sensor voltage stays within
# tolerance of vref (1.000 V, as the bench sets it) to the end of the sensor
# step that holds at done, on a regulate waveform's rows. Returns {wait rsens
# why}: wait in seconds, the sensor resistance of that step, and where there is
# no wait, why. A waveform whose en never rises fails.
proc settle_after_done {rows path {vref 1.0} {tolerance 0.5e-3}} {
    set high 0.0
    foreach row $rows {
        if {[lindex $row 5] > $high} {set high [lindex $row 5]}
    }
    if {$high <= 0} {
        fail "$path: en never rises"
    }
    set count [llength $rows]
    set first -1
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $rows $i 4] > $high / 2} {
            set first $i
            break
        }
    }
    if {$first < 0} {
        return [list "" "" "done did not rise"]
    }
    set done_time [lindex $rows $first 0]
    set rsens [lindex $rows $first 6]
    set last $first
    for {set i $first} {$i < $count && abs([lindex $rows $i 6] - $rsens) <= 1e-6 * abs($rsens)} {incr i} {
        set last $i
    }
    set inside ""
    for {set i $last} {$i >= $first && abs([lindex $rows $i 1] - $vref) <= $tolerance} {incr i -1} {
        set inside $i
    }
    if {$inside eq ""} {
        set left [expr {([lindex $rows $last 0] - $done_time) * 1e3}]
        return [list "" $rsens "not within [expr {$tolerance * 1e3}] mV of vref at the end of the [ohms_text $rsens] step, [format %.2f $left] ms after done"]
    }
    return [list [expr {[lindex $rows $inside 0] - $done_time}] $rsens ""]
}

# the wait after done in every regulate run: {label wait rsens why ...}
proc settle_runs {run} {
    set found {}
    foreach entry [run_folders $run regulate] {
        lassign $entry folder corner at sample
        set label $corner
        if {$sample ne ""} {append label ", sample $sample"}
        if {![file exists $folder/regulate_wave.txt]} {
            lappend found [list $label "" "" "no regulate_wave.txt"]
            continue
        }
        set rows [wave_read $folder/regulate_wave.txt {wave_time sensor ota_out code done en rsens}]
        lappend found [list $label {*}[settle_after_done $rows $folder/regulate_wave.txt]]
    }
    return $found
}

# the worst of settle_runs' entries: a run whose sensor never came within the
# band is worse than any wait; {} where no run gave either
proc settle_worst {entries} {
    set worst {}
    foreach entry $entries {
        lassign $entry label wait rsens why
        if {$wait eq "" && ![string match "not within*" $why]} {continue}
        if {$worst eq ""} {
            set worst $entry
            continue
        }
        set held [lindex $worst 1]
        if {$wait eq "" && $held ne ""} {
            set worst $entry
        } elseif {$wait ne "" && $held ne "" && $wait > $held} {
            set worst $entry
        }
    }
    return $worst
}

# the sentence on the wait after done, for the pin table and the calibration
# section
proc settle_words {entries} {
    set worst [settle_worst $entries]
    if {$worst eq ""} {
        return "the time from done until the sensor is within 0.5 mV of vref was not measured in this run (no regulate waveform)"
    }
    set labels {}
    set others {}
    foreach entry $entries {
        if {[lindex $entry 1] ne "" || [string match "not within*" [lindex $entry 3]]} {
            lappend labels [lindex $entry 0]
        } else {
            lappend others "[lindex $entry 0]: [lindex $entry 3]"
        }
    }
    set over [expr {[llength $labels] == 1 ? "the one regulate run, at [lindex $labels 0]" : "the worst of [llength $labels] regulate runs, at [lindex $worst 0]"}]
    if {[llength $others]} {
        append over "; not measured at [join $others {, }]"
    }
    lassign $worst label wait rsens why
    if {$wait eq ""} {
        return "the sensor was $why ($over; [dict get $::context run_short]; [source_words [dict get $::context run] regulate])"
    }
    return "the sensor voltage comes within 0.5 mV of vref up to [format %.2f [expr {$wait * 1e3}]] ms after done ([ohms_text $rsens] with 10 pF of lead, bench regulate, $over; [dict get $::context run_short]; [source_words [dict get $::context run] regulate])"
}

# The held code's drift over the seeds of bench drift at tt with nothing
# planted: {worst count}, the greatest magnitude of its four figures (mV) and
# the seeds that gave them, or {} where the run holds none
proc held_drift {run} {
    set worst ""
    set count 0
    foreach entry [run_folders $run drift] {
        lassign $entry folder corner at sample
        if {$corner ne "tt" || $at ne "" || $sample eq ""} {continue}
        set figures [run_figures $folder]
        set seen 0
        foreach name {drift_cold_mv drift_hot_mv drift_up_mv drift_down_mv} {
            set value [figure_get $figures $name $folder]
            if {$value eq ""} {continue}
            set seen 1
            if {$worst eq "" || abs($value) > $worst} {
                set worst [expr {abs($value)}]
            }
        }
        incr count $seen
    }
    if {$worst eq ""} {
        return {}
    }
    return [list $worst $count]
}

proc plot_calibration {run sweep corners} {
    set work [dict get $::context work]
    set png $work/calibration.png
    set title "Calibration at tt"
    lassign [regulate_wave $run] rows why
    if {$why ne ""} {
        return [plot_none $png $title "Not run: $why."]
    }
    set block {}
    foreach row $rows {
        lassign $row time sensor ota code done en
        if {$time >= 150e-6 && $time <= 1.1e-3} {
            lappend block "[expr {$time * 1e6}] $sensor $ota $code $done $en"
        }
    }
    data_write $work/calibration.dat "time_us sensor_v ota_out_v code done_v en_v" [list $block]
    gnuplot_run doc/plots/calibration.gp [dict create data $work/calibration.dat out $png source $run] $png $work
    return [plot_done $png $title "Power-up calibration in the whole regulator with its controller at tt, 1 kOhm: en rises at 200 us, the OTA output (clamped near vthr) answers each trial code, the code settles bit by bit, and done rises when the loop closes (bench regulate, waveform interpolated onto 1 us steps; [dict get $::context run_short]; [source_words $run regulate])."]
}

proc plot_load_step {run sweep corners} {
    set work [dict get $::context work]
    set png $work/load_step.png
    set title "Sensor step response at tt"
    lassign [regulate_wave $run] rows why
    if {$why ne ""} {
        return [plot_none $png $title "Not run: $why."]
    }
    set step 4.5e-3
    set block {}
    foreach row $rows {
        lassign $row time sensor ota code done en rsens
        if {$time >= $step - 50e-6 && $time <= $step + 1e-3} {
            lappend block "[expr {($time - $step) * 1e6}] [expr {($sensor - 1.0) * 1e3}] $rsens"
        }
    }
    data_write $work/load_step.dat "time_from_step_us vsens_minus_1v_mv rsens_ohm" [list $block]
    gnuplot_run doc/plots/load_step.gp [dict create data $work/load_step.dat out $png source $run] $png $work
    return [plot_done $png $title "Vsens - 1 V when the sensor steps from 100 kOhm to 1 MOhm, 4.5 ms into the run at tt: the current falls from 10 uA to 1 uA and the loop returns the sensor voltage to its settled error (bench regulate, waveform interpolated onto 1 us steps; [dict get $::context run_short]; [source_words $run regulate])."]
}

proc plot_offset_trim {run sweep corners} {
    set work [dict get $::context work]
    set png $work/offset_trim.png
    set title "Offset before and after trim"
    set groups [dict create]
    foreach entry [run_folders $run offset] {
        lassign $entry folder corner at sample
        if {$sample eq ""} {continue}
        set figures [run_figures $folder]
        set before [figure_get $figures vos_before_uv $folder]
        set after [figure_get $figures vos_after_uv $folder]
        if {$before eq "" || $after eq ""} {
            dict lappend groups $corner "$sample NaN NaN"
        } else {
            dict lappend groups $corner "$sample [expr {$before / 1000.0}] $after"
        }
    }
    if {![dict size $groups]} {
        return [plot_none $png $title "Not run: $run holds no seeded run of bench offset."]
    }
    data_write $work/offset_trim.dat "sample before_mv after_uv, a block per corner" [dict values $groups]
    gnuplot_run doc/plots/offset_trim.gp [dict create data $work/offset_trim.dat out $png titles [join [dict keys $groups]] source $run] $png $work
    return [plot_done $png $title "Input offset at code 128 (signed, top, mV) and left after calibration (magnitude, bottom, uV, limit 150 uV) for each mismatch seed at [join [dict keys $groups] { and }] (bench offset at 100 kOhm; [dict get $::context run_short]; [source_words $run offset])."]
}

proc plot_drift {run sweep corners} {
    set work [dict get $::context work]
    set png $work/drift.png
    set title "Held code against temperature"
    set blocks {}
    set titles {}
    foreach entry [run_folders $run drift] {
        lassign $entry folder corner at sample
        if {$corner ne "tt" || $at ne ""} {continue}
        set figures [run_figures $folder]
        set cold [figure_get $figures drift_cold_mv $folder]
        set hot [figure_get $figures drift_hot_mv $folder]
        if {$cold eq "" || $hot eq ""} {continue}
        lappend blocks [list "-40 $cold" "27 0" "85 $hot"]
        lappend titles [expr {$sample eq "" ? "nominal" : "seed$sample"}]
    }
    if {![llength $blocks]} {
        return [plot_none $png $title "Not run: $run holds no run of bench drift at tt with its figures."]
    }
    data_write $work/drift.dat "temperature_c drift_mv, a block per seed" $blocks
    gnuplot_run doc/plots/drift.gp [dict create data $work/drift.dat out $png titles [join $titles] source $run] $png $work
    return [plot_done $png $title "Change of the sensor voltage (magnitude) when the code found at 27 C is held at -40 C and at 85 C, one line per mismatch seed, against the drift budget of 0.25 mV (bench drift at tt, 100 kOhm; [dict get $::context run_short]; [source_words $run drift])."]
}

proc plot_model_sweep {run sweep corners} {
    set work [dict get $::context work]
    set png $work/model_sweep.png
    set title "Model calibration sweep"
    if {![file isdirectory $sweep/spec/calsweep]} {
        return [plot_none $png $title "Not run: $sweep/spec/calsweep is missing (make calsweep)."]
    }
    set blocks {}
    set titles {}
    set missing {}
    set worst {}
    set over {}
    foreach corner {tt ss_hot ss_cold} {
        set folder $sweep/spec/calsweep/$corner
        if {![file isdirectory $folder]} {
            lappend missing $corner
            continue
        }
        set inside {}
        set outside {}
        foreach {offset residual code in} [sweep_read $folder/sweep.txt] {
            if {$in} {
                lappend inside "[expr {$offset / 1000.0}] $residual"
            } else {
                lappend outside "[expr {$offset / 1000.0}] $residual"
            }
        }
        if {![llength $outside]} {set outside [list "NaN NaN"]}
        if {![llength $inside]} {set inside [list "NaN NaN"]}
        lappend blocks $inside $outside
        lappend titles $corner
        if {[file exists $folder/run.log] || [file exists $folder/command.log]} {
            set value [figure_get [run_figures $folder] sweep_worst_uv $folder]
            if {$value ne ""} {lappend worst "[number_text $value] uV at $corner"}
            set value [figure_get [run_figures $folder] sweep_over_limit $folder]
            if {$value ne ""} {lappend over "[number_text $value] at $corner"}
        }
    }
    if {![llength $blocks]} {
        return [plot_none $png $title "Not run: $sweep/spec/calsweep holds none of tt, ss_hot and ss_cold."]
    }
    data_write $work/model_sweep.dat "offset_mv residual_uv, per corner a block inside the trim span, then one outside" $blocks
    gnuplot_run doc/plots/model_sweep.gp [dict create data $work/model_sweep.dat out $png titles [join $titles] source $sweep] $png $work
    set caption "Residual offset after the model's rounding search against the OTA's offset, at each corner, with the 150 uV limit (make calsweep in $sweep; model). Offsets outside the trim span are drawn apart."
    if {[llength $worst]} {append caption " Worst inside the span: [join $worst {, }]."}
    if {[llength $over]} {append caption " Offsets inside the span left above 150 uV: [join $over {, }]."}
    if {[llength $missing]} {append caption " Not run: [join $missing {, }]."}
    return [plot_done $png $title $caption]
}

proc beyond_text {name} {
    upvar $name lines
    lappend lines "## Beyond the specification" "" \
        "The IP has functions that the specification does not ask for. The rows that show them are in the table above, with their status in this run." "" \
        "- A current limit in the follower, near 2.5 mA, protects a shorted sensor, and the loop returns to 1.000 V when the short is released (rows short_*)." \
        "- Power-up is shown in either supply order and on a slow vdd ramp with en held high (rows powerup_*). With vddd absent, the level shifters are pulled to their safe levels (rows levelshift_safe_*)." \
        "- A vdd-good detector with hysteresis (vdd_ok) holds the controller in its safe state until vdd can carry a calibration (rows vddgood_*), and a vddd-present detector forces the safe levels on the 3.3 V side (rows vdddet_*)." \
        "- The code can be set from outside with ovr and ovr_code, which skip the search." \
        "- The held code is checked against temperature and supply: the code found at one end of -40 to 85 C is held at the other, and the code found at 3.3 V at 3.0 and 3.6 V (rows drift_*)." \
        ""
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
