# usage: tclsh layout/rules.tcl FILE.gds [TOPCELL]
package require Tcl 8.6

proc fail {message} {
    puts stderr "rules: $message"
    exit 2
}

# layers read (layer/datatype of the kit's layer map). shapes on other
# layers are not read, so a non-Manhattan shape there is no error.
set layer_numbers {
    1/0 activ  14/0 psd  7/21 nsdblock  31/0 nwell  46/21 pwellblock
    8/0 m1  10/0 m2  30/0 m3  50/0 m4  67/0 m5  134/0 tm2  27/0 ind
}

# rule values in um
set lub_limit 20.0
set lub_tolerance 0.0005
set wide_rules {
    m1  {M1.e 0.3 1.0 0.22  M1.f 10.0 10.0 0.6}
    m2  {M2.e 0.39 1.0 0.24  M2.f 10.0 10.0 0.6}
    m3  {M3.e 0.39 1.0 0.24  M3.f 10.0 10.0 0.6}
    m4  {M4.e 0.39 1.0 0.24  M4.f 10.0 10.0 0.6}
    m5  {M5.e 0.39 1.0 0.24  M5.f 10.0 10.0 0.6}
    tm2 {TM2.bR 5.0 50.0 5.0}
}
set gap_window {m1 10.0 m2 10.0 m3 10.0 m4 10.0 m5 10.0 tm2 20.0}
set strip_um 50.0

# gds records: name and the data type each must carry (- for not checked)
set record_table {
    HEADER 2 BGNLIB 2 LIBNAME 6 UNITS 5 ENDLIB 0 BGNSTR 2 STRNAME 6 ENDSTR 0
    BOUNDARY 0 PATH 0 SREF 0 AREF 0 TEXT 0 LAYER 2 DATATYPE 2 WIDTH 3
    XY 3 ENDEL 0 SNAME 6 COLROW 2 TEXTNODE - NODE 0 TEXTTYPE 2
    PRESENTATION 1 SPACING - STRING 6 STRANS 1 MAG 5 ANGLE 5 UINTEGER -
    USTRING - REFLIBS 6 FONTS 6 PATHTYPE 2 GENERATIONS 2 ATTRTABLE 6
    STYPTABLE - STRTYPE - ELFLAGS 1 ELKEY - LINKTYPE - LINKKEYS - NODETYPE 2
    PROPATTR 2 PROPVALUE 6 BOX 0 BOXTYPE 2 PLEX 3 BGNEXTN 3 ENDEXTN 3
    TAPENUM 2 TAPECODE 2 STRCLASS 1 RESERVED - FORMAT 2 MASK 6 ENDMASKS 0
    LIBDIRSIZE 2 SRFNAME 6 LIBSECUR 2
}
set record_names {}
set record_types {}
foreach {name type} $record_table {
    lappend record_names $name
    lappend record_types $type
}

# gds 8-byte real: sign, excess-64 base-16 exponent, 56-bit fraction
proc real8 {data position} {
    binary scan $data "@${position}Wu" word
    set head [expr {$word >> 56}]
    set sign [expr {$head & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($head & 0x7f) - 64}]
    set fraction [expr {($word & 0xffffffffffffff) / double(1 << 56)}]
    return [expr {$sign * $fraction * pow(16.0, $exponent)}]
}

# every coordinate is kept in half database units, so that half a path
# width stays an integer
proc polygon_rects {points where} {
    set count [expr {[llength $points] / 2}]
    if {$count >= 2 && [lindex $points 0] == [lindex $points end-1]
            && [lindex $points 1] == [lindex $points end]} {
        set points [lrange $points 0 end-2]
        incr count -1
    }
    if {$count < 3} {
        return {}
    }
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        set x0 [lindex $points [expr {2 * $i}]]
        set y0 [lindex $points [expr {2 * $i + 1}]]
        set x1 [lindex $points [expr {2 * $j}]]
        set y1 [lindex $points [expr {2 * $j + 1}]]
        lappend ys $y0
        if {$x0 == $x1} {
            if {$y0 != $y1} {
                lappend edges $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]
            }
        } elseif {$y0 != $y1} {
            fail "non-Manhattan polygon $where at ([expr {$x0 / 2.0}], [expr {$y0 / 2.0}]) dbu"
        }
    }
    set ys [lsort -integer -unique $ys]
    set rects {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set xs {}
        foreach {x lo hi} $edges {
            if {$lo <= $ya && $hi >= $yb} {
                lappend xs $x
            }
        }
        # even-odd fill
        foreach {xa xb} [lsort -integer $xs] {
            if {$xa < $xb} {
                lappend rects [list $xa $ya $xb $yb]
            }
        }
    }
    return $rects
}

proc path_rects {points width pathtype begin_extension end_extension where} {
    set half [expr {abs($width)}]
    switch -- $pathtype {
        0 {set begin 0; set end 0}
        2 {set begin $half; set end $half}
        4 {set begin [expr {2 * $begin_extension}]; set end [expr {2 * $end_extension}]}
        default {fail "path of type $pathtype (round or unknown ends) $where"}
    }
    set count [expr {[llength $points] / 2}]
    set rects {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        if {$x0 == $x1 && $y0 == $y1} {
            continue
        }
        set extension0 [expr {$i == 0 ? $begin : $half}]
        set extension1 [expr {$i == $count - 2 ? $end : $half}]
        if {$y0 == $y1} {
            if {$x0 < $x1} {
                lappend rects [list [expr {$x0 - $extension0}] [expr {$y0 - $half}] [expr {$x1 + $extension1}] [expr {$y0 + $half}]]
            } else {
                lappend rects [list [expr {$x1 - $extension1}] [expr {$y0 - $half}] [expr {$x0 + $extension0}] [expr {$y0 + $half}]]
            }
        } elseif {$x0 == $x1} {
            if {$y0 < $y1} {
                lappend rects [list [expr {$x0 - $half}] [expr {$y0 - $extension0}] [expr {$x0 + $half}] [expr {$y1 + $extension1}]]
            } else {
                lappend rects [list [expr {$x0 - $half}] [expr {$y1 - $extension1}] [expr {$x0 + $half}] [expr {$y0 + $extension0}]]
            }
        } else {
            fail "non-Manhattan path $where at ([expr {$x0 / 2.0}], [expr {$y0 / 2.0}]) dbu"
        }
    }
    return $rects
}

# transform {a b c d tx ty}: x' = a x + b y + tx, y' = c x + d y + ty
proc reference_transform {strans magnification angle where} {
    if {$strans & 0x0006} {
        fail "absolute magnification or angle in a reference $where"
    }
    if {abs($magnification - 1.0) > 1e-9} {
        fail "magnification $magnification in a reference $where"
    }
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-6} {
        fail "rotation by $angle degrees in a reference $where"
    }
    set quarter [expr {$quarter % 4}]
    set cosine [lindex {1 0 -1 0} $quarter]
    set sine [lindex {0 1 0 -1} $quarter]
    set flip [expr {$strans & 0x8000 ? -1 : 1}]
    return [list $cosine [expr {-$sine * $flip}] $sine [expr {$cosine * $flip}] 0 0]
}

proc read_gds {file} {
    global record_names record_types layer_numbers cell_names cell_shapes cell_refs dbu_um
    if {![file exists $file]} {
        fail "$file: no such file"
    }
    if {[catch {
        set channel [open $file rb]
        set data [read $channel]
        close $channel
    } message]} {
        fail "$file: $message"
    }
    set size [string length $data]
    set position 0
    set state library
    set cell_names {}
    set dbu_um {}
    set first 1
    while 1 {
        if {$position + 4 > $size} {
            fail "$file: truncated (ends without ENDLIB at byte $position)"
        }
        binary scan $data "@${position}Sucucu" length type datatype
        if {$first && ($type != 0 || $length != 6)} {
            fail "$file: not a GDS file (no HEADER record at the start)"
        }
        if {$length < 4 || $length % 2} {
            fail "$file: record of length $length at byte $position"
        }
        if {$position + $length > $size} {
            fail "$file: truncated (record at byte $position runs past the end)"
        }
        if {$type >= [llength $record_names]} {
            fail "$file: unknown record type $type at byte $position"
        }
        set name [lindex $record_names $type]
        set expected [lindex $record_types $type]
        if {$expected ne "-" && $datatype != $expected} {
            fail "$file: $name record with data type $datatype at byte $position"
        }
        set first 0
        set body [expr {$position + 4}]
        set count [expr {$length - 4}]
        set where "at byte $position"
        incr position $length

        if {$state eq "library"} {
            switch -- $name {
                UNITS {
                    if {$count != 16} {fail "$file: UNITS of $count bytes $where"}
                    set dbu_um [expr {[real8 $data [expr {$body + 8}]] * 1e6}]
                    if {!($dbu_um > 0)} {fail "$file: database unit $dbu_um um $where"}
                }
                BGNSTR {set state structure}
                ENDLIB {break}
                HEADER - BGNLIB - LIBNAME - REFLIBS - FONTS - ATTRTABLE - GENERATIONS -
                FORMAT - MASK - ENDMASKS - LIBDIRSIZE - SRFNAME - LIBSECUR {}
                default {fail "$file: $name outside a structure $where"}
            }
            continue
        }
        if {$state eq "structure"} {
            switch -- $name {
                STRNAME {
                    binary scan $data "@${body}a$count" cell
                    set cell [string trimright $cell "\0"]
                    if {$cell in $cell_names} {fail "$file: structure $cell defined twice"}
                    lappend cell_names $cell
                    set cell_refs($cell) {}
                }
                ENDSTR {set state library}
                BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                    if {![info exists cell]} {fail "$file: $name before STRNAME $where"}
                    set state element
                    set element $name
                    set element_where "($name in $cell $where)"
                    array unset attribute
                    array set attribute {layer {} datatype 0 width 0 pathtype 0 bgnextn 0 endextn 0
                        strans 0 mag 1.0 angle 0.0 xy {} sname {} colrow {}}
                }
                STRCLASS - STRTYPE {}
                default {fail "$file: $name inside a structure $where"}
            }
            continue
        }

        # element attributes
        switch -- $name {
            LAYER {binary scan $data "@${body}S" attribute(layer)}
            DATATYPE - TEXTTYPE - NODETYPE - BOXTYPE {binary scan $data "@${body}S" attribute(datatype)}
            WIDTH {binary scan $data "@${body}I" attribute(width)}
            PATHTYPE {binary scan $data "@${body}S" attribute(pathtype)}
            BGNEXTN {binary scan $data "@${body}I" attribute(bgnextn)}
            ENDEXTN {binary scan $data "@${body}I" attribute(endextn)}
            STRANS {binary scan $data "@${body}Su" attribute(strans)}
            MAG {set attribute(mag) [real8 $data $body]}
            ANGLE {set attribute(angle) [real8 $data $body]}
            COLROW {binary scan $data "@${body}SS" columns rows; set attribute(colrow) [list $columns $rows]}
            SNAME {
                binary scan $data "@${body}a$count" sname
                set attribute(sname) [string trimright $sname "\0"]
            }
            XY {
                if {$count % 8} {fail "$file: XY of $count bytes $where"}
                binary scan $data "@${body}I[expr {$count / 4}]" values
                set attribute(xy) {}
                foreach value $values {
                    lappend attribute(xy) [expr {2 * $value}]
                }
            }
            ELFLAGS - PLEX - PROPATTR - PROPVALUE - PRESENTATION - STRING - ELKEY - TEXTNODE {}
            ENDEL {
                set state structure
                switch -- $element {
                    BOUNDARY - PATH - BOX {
                        set key $attribute(layer)/$attribute(datatype)
                        if {![dict exists $layer_numbers $key]} {
                            continue
                        }
                        set layer [dict get $layer_numbers $key]
                        set label "on $key $element_where"
                        if {$element ne "PATH"} {
                            set rects [polygon_rects $attribute(xy) $label]
                        } else {
                            set rects [path_rects $attribute(xy) $attribute(width) $attribute(pathtype) \
                                $attribute(bgnextn) $attribute(endextn) $label]
                        }
                        lappend cell_shapes($cell,$layer) {*}$rects
                    }
                    SREF - AREF {
                        if {$attribute(sname) eq ""} {fail "$file: reference without SNAME $element_where"}
                        set transform [reference_transform $attribute(strans) $attribute(mag) $attribute(angle) $element_where]
                        set xy $attribute(xy)
                        if {$element eq "SREF"} {
                            if {[llength $xy] != 2} {fail "$file: SREF with [llength $xy] coordinates $element_where"}
                            lappend cell_refs($cell) [list $attribute(sname) {*}[lrange $transform 0 3] {*}$xy]
                        } else {
                            if {[llength $xy] != 6 || [llength $attribute(colrow)] != 2} {
                                fail "$file: AREF without COLROW or three points $element_where"
                            }
                            lassign $attribute(colrow) columns rows
                            if {$columns < 1 || $rows < 1} {fail "$file: AREF of $columns x $rows $element_where"}
                            lassign $xy x0 y0 x1 y1 x2 y2
                            foreach {v u} [list [expr {$x1 - $x0}] $columns [expr {$y1 - $y0}] $columns \
                                    [expr {$x2 - $x0}] $rows [expr {$y2 - $y0}] $rows] {
                                if {$v % $u} {fail "$file: AREF pitch off the grid $element_where"}
                            }
                            set column_dx [expr {($x1 - $x0) / $columns}]
                            set column_dy [expr {($y1 - $y0) / $columns}]
                            set row_dx [expr {($x2 - $x0) / $rows}]
                            set row_dy [expr {($y2 - $y0) / $rows}]
                            for {set i 0} {$i < $columns} {incr i} {
                                for {set j 0} {$j < $rows} {incr j} {
                                    lappend cell_refs($cell) [list $attribute(sname) {*}[lrange $transform 0 3] \
                                        [expr {$x0 + $i * $column_dx + $j * $row_dx}] \
                                        [expr {$y0 + $i * $column_dy + $j * $row_dy}]]
                                }
                            }
                        }
                    }
                }
            }
            default {fail "$file: $name inside an element $where"}
        }
    }
    if {$dbu_um eq ""} {
        fail "$file: no UNITS record"
    }
}

proc transform_rects {rects a b c d tx ty} {
    set out {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set u1 [expr {$a * $x1 + $b * $y1 + $tx}]
        set v1 [expr {$c * $x1 + $d * $y1 + $ty}]
        set u2 [expr {$a * $x2 + $b * $y2 + $tx}]
        set v2 [expr {$c * $x2 + $d * $y2 + $ty}]
        lappend out [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
    }
    return $out
}

# flat shapes of a cell in its own coordinates, as a dict layer -> rects
proc flatten {cell trail} {
    global cell_names cell_shapes cell_refs flat_cache layer_numbers
    if {[info exists flat_cache($cell)]} {
        return $flat_cache($cell)
    }
    if {$cell ni $cell_names} {
        fail "structure $cell is referenced but not defined"
    }
    if {$cell in $trail} {
        fail "structure $cell references itself through [join $trail { -> }]"
    }
    set flat [dict create]
    foreach layer [dict values $layer_numbers] {
        if {[info exists cell_shapes($cell,$layer)]} {
            dict set flat $layer $cell_shapes($cell,$layer)
        }
    }
    foreach ref $cell_refs($cell) {
        lassign $ref child a b c d tx ty
        dict for {layer rects} [flatten $child [concat $trail [list $cell]]] {
            dict lappend flat $layer {*}[transform_rects $rects $a $b $c $d $tx $ty]
        }
    }
    set flat_cache($cell) $flat
    return $flat
}

# merge a flat list of intervals {a b a b ...}; touching intervals join
proc merge_intervals {intervals} {
    set out {}
    set started 0
    foreach {a b} [lsort -integer -stride 2 -index 0 $intervals] {
        if {!$started} {
            set low $a
            set high $b
            set started 1
        } elseif {$a <= $high} {
            if {$b > $high} {set high $b}
        } else {
            lappend out $low $high
            set low $a
            set high $b
        }
    }
    if {$started} {
        lappend out $low $high
    }
    return $out
}

# and, or, not of two merged interval lists
proc interval_op {first second op} {
    if {![llength $second]} {
        return [expr {$op eq "and" ? {} : $first}]
    }
    if {![llength $first]} {
        return [expr {$op eq "or" ? $second : {}}]
    }
    set points [lsort -integer -unique [concat $first $second]]
    set out {}
    set i 0
    set j 0
    set n1 [llength $first]
    set n2 [llength $second]
    foreach p0 [lrange $points 0 end-1] p1 [lrange $points 1 end] {
        while {$i < $n1 && [lindex $first $i+1] <= $p0} {incr i 2}
        while {$j < $n2 && [lindex $second $j+1] <= $p0} {incr j 2}
        set in1 [expr {$i < $n1 && [lindex $first $i] <= $p0}]
        set in2 [expr {$j < $n2 && [lindex $second $j] <= $p0}]
        switch -- $op {
            and {set inside [expr {$in1 && $in2}]}
            or {set inside [expr {$in1 || $in2}]}
            not {set inside [expr {$in1 && !$in2}]}
        }
        if {$inside} {
            if {[llength $out] && [lindex $out end] == $p0} {
                lset out end $p1
            } else {
                lappend out $p0 $p1
            }
        }
    }
    return $out
}

# sweep groups of rects along y; returns rows {ya yb intervals0 intervals1 ...}
# with the merged x-intervals of each group between ya and yb
proc sweep {groups} {
    set events {}
    set id 0
    set group 0
    foreach rects $groups {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$x1 < $x2 && $y1 < $y2} {
                lappend events $y1 1 $group $id $x1 $x2 $y2 0 $group $id $x1 $x2
                incr id
            }
        }
        set active($group) [dict create]
        set intervals($group) {}
        incr group
    }
    set groups_count $group
    set rows {}
    set previous {}
    set dirty {}
    foreach {y start group id x1 x2} [lsort -integer -stride 6 -index 0 $events] {
        if {$y != $previous} {
            if {$previous ne ""} {
                foreach g [dict keys $dirty] {
                    set intervals($g) [merge_intervals [concat {*}[dict values $active($g)]]]
                }
                set row [list $previous $y]
                for {set g 0} {$g < $groups_count} {incr g} {
                    lappend row $intervals($g)
                }
                lappend rows $row
            }
            set dirty {}
            set previous $y
        }
        if {$start} {
            dict set active($group) $id [list $x1 $x2]
        } else {
            dict unset active($group) $id
        }
        dict set dirty $group 1
    }
    return $rows
}

# the plane cut into strips along x, so that each sweep keeps few rects
# active: returns {x0 x1 groups} per strip, each group's rects clipped to
# the strip widened by halo on both sides
proc strips {groups width halo} {
    set box [bounding_box [concat {*}$groups]]
    if {$box eq ""} {
        return {}
    }
    lassign $box left - right -
    set count [expr {($right - $left) / $width + 1}]
    set group_count [llength $groups]
    set g 0
    foreach rects $groups {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set first [expr {max(0, ($x1 - $halo - $left) / $width)}]
            set last [expr {min($count - 1, ($x2 + $halo - $left) / $width)}]
            for {set k $first} {$k <= $last} {incr k} {
                set low [expr {max($x1, $left + $k * $width - $halo)}]
                set high [expr {min($x2, $left + ($k + 1) * $width + $halo)}]
                if {$low < $high} {
                    lappend clipped($k,$g) [list $low $y1 $high $y2]
                }
            }
        }
        incr g
    }
    set out {}
    for {set k 0} {$k < $count} {incr k} {
        set parts {}
        set empty 1
        for {set g 0} {$g < $group_count} {incr g} {
            if {[info exists clipped($k,$g)]} {
                lappend parts $clipped($k,$g)
                set empty 0
            } else {
                lappend parts {}
            }
        }
        if {!$empty} {
            lappend out [list [expr {$left + $k * $width}] [expr {$left + ($k + 1) * $width}] $parts]
        }
    }
    return $out
}

proc strip_width {halo} {
    global strip_um
    return [expr {max([half_units $strip_um], 4 * $halo)}]
}

# rows {ya yb intervals} to disjoint rects, joining equal intervals of
# neighbouring rows
proc coalesce {rows} {
    set open [dict create]
    set out {}
    set last {}
    foreach row $rows {
        lassign $row ya yb intervals
        set next [dict create]
        foreach {a b} $intervals {
            if {$last == $ya && [dict exists $open "$a $b"]} {
                dict set next "$a $b" [dict get $open "$a $b"]
            } else {
                dict set next "$a $b" $ya
            }
        }
        dict for {key y0} $open {
            if {![dict exists $next $key] || [dict get $next $key] != $y0} {
                lassign $key a b
                lappend out [list $a $y0 $b $last]
            }
        }
        set open $next
        set last $yb
    }
    dict for {key y0} $open {
        lassign $key a b
        lappend out [list $a $y0 $b $last]
    }
    return $out
}

# a boolean of groups of rects, strip by strip: script gets the rows'
# intervals in the variables named and sets the variable result
proc boolean {groups names script} {
    set out {}
    foreach strip [strips $groups [strip_width 0] 0] {
        set rows {}
        foreach row [sweep [lindex $strip 2]] {
            lassign $row ya yb
            foreach name $names intervals [lrange $row 2 end] {
                set $name $intervals
            }
            eval $script
            lappend rows [list $ya $yb $result]
        }
        lappend out {*}[coalesce $rows]
    }
    return $out
}

proc transpose {rects} {
    set out {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend out [list $y1 $x1 $y2 $x2]
    }
    return $out
}

proc bounding_box {rects} {
    if {![llength $rects]} {
        return {}
    }
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $left} {set left $x1}
        if {$y1 < $bottom} {set bottom $y1}
        if {$x2 > $right} {set right $x2}
        if {$y2 > $top} {set top $y2}
    }
    return [list $left $bottom $right $top]
}

proc area {rects} {
    set sum 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        incr sum [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    return $sum
}

# for each length, the points p of the rects' union with [p, p + length]
# along x inside it, where that segment fits with room to spare (so parts
# exactly length wide drop out)
proc erode_along_x {rects lengths} {
    set halo [expr {[tcl::mathfunc::max {*}$lengths] + 2}]
    set results [lrepeat [llength $lengths] {}]
    foreach strip [strips [list $rects] [strip_width $halo] $halo] {
        lassign $strip x0 x1 groups
        set rows [lrepeat [llength $lengths] {}]
        foreach row [sweep $groups] {
            lassign $row ya yb intervals
            set k 0
            foreach length $lengths {
                set eroded {}
                foreach {a b} $intervals {
                    set a [expr {max($a, $x0)}]
                    set b [expr {min($b - $length, $x1)}]
                    if {$a < $b} {
                        lappend eroded $a $b
                    }
                }
                lset rows $k end+1 [list $ya $yb $eroded]
                incr k
            }
        }
        set k 0
        foreach part $rows {
            lset results $k [concat [lindex $results $k] [coalesce $part]]
            incr k
        }
    }
    return $results
}

# part of a layer wider than each width: the union of every square of side
# above width inside it, as the kit's sizing down and up by width/2 takes
# it. the erosion by the square is done as one along x and one along y.
proc wide_parts {rects widths} {
    set out {}
    foreach eroded [erode_along_x $rects $widths] width $widths {
        set eroded [transpose [lindex [erode_along_x [transpose $eroded] [list $width]] 0]]
        set grown {}
        foreach rect $eroded {
            lassign $rect x1 y1 x2 y2
            lappend grown [list $x1 $y1 [expr {$x2 + $width}] [expr {$y2 + $width}]]
        }
        lappend out [boolean [list $grown] wide {set result $wide}]
    }
    return $out
}

# gaps between vertical edges facing each other, found in the slabs of a
# sweep along y (transpose the layer for horizontal edges). each class is
# {wide_rects run_limit}; returns per class {gap run y x} of the smallest gap
# beside its wide part whose run along y is above run_limit, or {}.
proc smallest_gaps {metal classes window} {
    set class_count [llength $classes]
    set groups [list $metal]
    for {set k 0} {$k < $class_count} {incr k} {
        lappend groups [lindex $classes $k 0]
        set best($k) {}
    }
    foreach strip [strips $groups [strip_width $window] $window] {
        lassign $strip x0 x1 strip_groups
        for {set k 0} {$k < $class_count} {incr k} {
            set open($k) [dict create]
        }
        set last {}
        foreach row [sweep $strip_groups] {
            lassign $row ya yb metal_intervals
            set gaps {}
            set previous {}
            foreach {a b} $metal_intervals {
                if {$previous ne "" && $a - $previous <= $window && $previous >= $x0 && $previous < $x1} {
                    lappend gaps $previous $a
                }
                set previous $b
            }
            for {set k 0} {$k < $class_count} {incr k} {
                set wide_intervals [lindex $row [expr {3 + $k}]]
                set qualifying [dict create]
                if {[llength $wide_intervals] && [llength $gaps]} {
                    set tops [dict create]
                    set bottoms [dict create]
                    foreach {a b} $wide_intervals {
                        dict set bottoms $a 1
                        dict set tops $b 1
                    }
                    foreach {low high} $gaps {
                        if {[dict exists $tops $low] || [dict exists $bottoms $high]} {
                            dict set qualifying "$low $high" 1
                        }
                    }
                }
                set next [dict create]
                dict for {key start} $open($k) {
                    if {$last == $ya && [dict exists $qualifying $key]} {
                        dict set next $key $start
                    } else {
                        close_run best($k) $key $start $last [lindex $classes $k 1]
                    }
                }
                foreach key [dict keys $qualifying] {
                    if {![dict exists $next $key]} {
                        dict set next $key $ya
                    }
                }
                set open($k) $next
            }
            set last $yb
        }
        for {set k 0} {$k < $class_count} {incr k} {
            dict for {key start} $open($k) {
                close_run best($k) $key $start $last [lindex $classes $k 1]
            }
        }
    }
    set out {}
    for {set k 0} {$k < $class_count} {incr k} {
        lappend out $best($k)
    }
    return $out
}

proc close_run {best_name key start end run_limit} {
    upvar $best_name best
    lassign $key low high
    set run [expr {$end - $start}]
    set gap [expr {$high - $low}]
    if {$run > $run_limit && ($best eq "" || $gap < [lindex $best 0])} {
        set best [list $gap $run $start $low]
    }
}

proc tie_bins {ties size} {
    global bins bin_size bin_range tie_list
    array unset bins
    set bin_size $size
    set tie_list $ties
    set index 0
    lassign [bounding_box $ties] x1 y1 x2 y2
    set bin_range [list [expr {$x1 / $size}] [expr {$y1 / $size}] [expr {$x2 / $size}] [expr {$y2 / $size}]]
    foreach tie $ties {
        lassign $tie a b c d
        for {set i [expr {$a / $size}]} {$i <= $c / $size} {incr i} {
            for {set j [expr {$b / $size}]} {$j <= $d / $size} {incr j} {
                lappend bins($i,$j) $index
            }
        }
        incr index
    }
}

proc tie_distance2 {x y tie} {
    lassign $tie a b c d
    set dx [expr {$x < $a ? $a - $x : ($x > $c ? $x - $c : 0)}]
    set dy [expr {$y < $b ? $b - $y : ($y > $d ? $y - $d : 0)}]
    return [expr {double($dx) * $dx + double($dy) * $dy}]
}

# distance from (x, y) to the nearest tie, searching rings of bins
proc nearest_tie {x y} {
    global bins bin_size bin_range tie_list
    lassign $bin_range i1 j1 i2 j2
    set ci [expr {int(floor($x / double($bin_size)))}]
    set cj [expr {int(floor($y / double($bin_size)))}]
    set best Inf
    set rings [expr {max(abs($ci - $i1), abs($ci - $i2), abs($cj - $j1), abs($cj - $j2))}]
    for {set r 0} {$r <= $rings} {incr r} {
        for {set i [expr {$ci - $r}]} {$i <= $ci + $r} {incr i} {
            set step [expr {abs($i - $ci) == $r ? 1 : 2 * $r}]
            for {set j [expr {$cj - $r}]} {$j <= $cj + $r} {incr j $step} {
                if {[info exists bins($i,$j)]} {
                    foreach index $bins($i,$j) {
                        set d2 [tie_distance2 $x $y [lindex $tie_list $index]]
                        if {$d2 < $best} {set best $d2}
                    }
                }
            }
        }
        if {$best < Inf && sqrt($best) <= $r * $bin_size} {
            break
        }
    }
    return [expr {sqrt($best)}]
}

proc ties_near {x y radius} {
    global bins bin_size tie_list
    set found [dict create]
    for {set i [expr {int(floor(($x - $radius) / double($bin_size)))}]} {$i <= int(floor(($x + $radius) / double($bin_size)))} {incr i} {
        for {set j [expr {int(floor(($y - $radius) / double($bin_size)))}]} {$j <= int(floor(($y + $radius) / double($bin_size)))} {incr j} {
            if {[info exists bins($i,$j)]} {
                foreach index $bins($i,$j) {
                    dict set found $index 1
                }
            }
        }
    }
    set out {}
    set radius2 [expr {double($radius) * $radius}]
    foreach index [dict keys $found] {
        set tie [lindex $tie_list $index]
        if {[tie_distance2 $x $y $tie] <= $radius2} {
            lappend out $tie
        }
    }
    return $out
}

# lower and upper bound of the largest tie distance over a box: the lower
# bound is the distance at its corners and centre, the upper bound the
# smallest over the ties of the largest corner distance to that tie (the
# distance to one rectangle is convex, so its maximum is at a corner)
proc box_bounds {box candidates} {
    lassign $box x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set nearest [list Inf Inf Inf Inf Inf]
    set upper Inf
    foreach tie $candidates {
        set corner_max 0.0
        set k 0
        foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $xc $yc] {
            set d2 [tie_distance2 $x $y $tie]
            if {$d2 < [lindex $nearest $k]} {lset nearest $k $d2}
            if {$k < 4 && $d2 > $corner_max} {set corner_max $d2}
            incr k
        }
        if {$corner_max < $upper} {set upper $corner_max}
    }
    set lower 0.0
    set lower_at {}
    foreach d2 $nearest {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $xc $yc] {
        if {$d2 > $lower || $lower_at eq ""} {
            set lower $d2
            set lower_at [list $x $y]
        }
    }
    return [list [expr {sqrt($lower)}] [expr {sqrt($upper)}] $lower_at]
}

# the largest distance from any point of the N+ rects to the nearest tie,
# exact to within tolerance: boxes are split in four until their upper
# bound is within tolerance of the largest lower bound found. returns
# {upper lower x y}, the upper bound being the figure reported.
proc lub_worst {nplus ties tolerance bin} {
    tie_bins $ties $bin
    set boxes {}
    foreach rect $nplus {
        lassign $rect x1 y1 x2 y2
        set width [expr {$x2 - $x1}]
        set height [expr {$y2 - $y1}]
        # near-square pieces, so that the four-way split keeps candidates valid
        if {$width >= $height} {
            set pieces [expr {max(1, $width / max($height, 1))}]
            for {set k 0} {$k < $pieces} {incr k} {
                lappend boxes [list [expr {$x1 + $k * $width / double($pieces)}] $y1 \
                    [expr {$x1 + ($k + 1) * $width / double($pieces)}] $y2]
            }
        } else {
            set pieces [expr {max(1, $height / max($width, 1))}]
            for {set k 0} {$k < $pieces} {incr k} {
                lappend boxes [list $x1 [expr {$y1 + $k * $height / double($pieces)}] \
                    $x2 [expr {$y1 + ($k + 1) * $height / double($pieces)}]]
            }
        }
    }

    # the candidates of a box are every tie within f(centre) + 2 half
    # diagonals of its centre; those of its quarters are a subset of them
    set lower_best 0.0
    set lower_at {}
    set roots {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {($y1 + $y2) / 2.0}]
        set half_diagonal [expr {hypot($x2 - $x1, $y2 - $y1) / 2.0}]
        set radius [expr {[nearest_tie $xc $yc] + 2 * $half_diagonal}]
        set candidates [ties_near $xc $yc $radius]
        lassign [box_bounds $box $candidates] lower upper at
        if {$lower > $lower_best || $lower_at eq ""} {
            set lower_best $lower
            set lower_at $at
        }
        lappend roots [list $upper $box $candidates]
    }

    set upper_best $lower_best
    set evaluations 0
    set stack [lsort -real -index 0 $roots]
    while {[llength $stack]} {
        lassign [lindex $stack end] upper box candidates
        set stack [lrange $stack[set stack {}] 0 end-1]
        if {$upper <= $lower_best + $tolerance || $evaluations > 400000} {
            if {$upper > $upper_best} {set upper_best $upper}
            continue
        }
        lassign $box x1 y1 x2 y2
        set xm [expr {($x1 + $x2) / 2.0}]
        set ym [expr {($y1 + $y2) / 2.0}]
        foreach quarter [list [list $x1 $y1 $xm $ym] [list $xm $y1 $x2 $ym] [list $x1 $ym $xm $y2] [list $xm $ym $x2 $y2]] {
            lassign [box_bounds $quarter $candidates] lower upper at
            incr evaluations
            if {$lower > $lower_best} {
                set lower_best $lower
                set lower_at $at
            }
            lappend stack [list $upper $quarter $candidates]
        }
    }
    if {$evaluations > 400000} {
        puts stderr "rules: LU.b search stopped after $evaluations boxes; the figure is an upper bound"
    }
    return [list [expr {max($upper_best, $lower_best)}] $lower_best {*}$lower_at]
}

proc um {value} {
    global dbu_um
    return [format %.3f [expr {$value * $dbu_um / 2.0}]]
}

proc um2 {value} {
    global dbu_um
    return [format %.3f [expr {$value * ($dbu_um / 2.0) ** 2}]]
}

proc half_units {value_um} {
    global dbu_um
    set units [expr {2.0 * $value_um / $dbu_um}]
    if {abs($units - round($units)) > 1e-6} {
        fail "the database unit $dbu_um um does not divide $value_um um"
    }
    return [expr {round($units)}]
}

proc main {arguments} {
    global cell_names cell_refs layer_numbers wide_rules gap_window lub_limit lub_tolerance
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        fail "usage: tclsh layout/rules.tcl FILE.gds \[TOPCELL\]"
    }
    lassign $arguments file top
    read_gds $file
    if {![llength $cell_names]} {
        fail "$file: no structure in the library"
    }
    if {$top eq ""} {
        set referenced [dict create]
        foreach cell $cell_names {
            foreach ref $cell_refs($cell) {
                dict set referenced [lindex $ref 0] 1
            }
        }
        set tops {}
        foreach cell $cell_names {
            if {![dict exists $referenced $cell]} {lappend tops $cell}
        }
        if {![llength $tops]} {
            fail "$file: no top cell (every structure is referenced)"
        }
        if {[llength $tops] > 1} {
            fail "$file: several top cells ([join $tops {, }]); name one"
        }
        set top [lindex $tops 0]
    } elseif {$top ni $cell_names} {
        fail "$file: no structure named $top"
    }
    set flat [flatten $top {}]
    if {![dict size $flat]} {
        fail "$file: $top has no shape on the layers measured"
    }
    foreach layer [dict values $layer_numbers] {
        set shapes($layer) [expr {[dict exists $flat $layer] ? [dict get $flat $layer] : {}}]
    }
    set pass 1
    set verdicts {}

    # LU.b: N+ = Activ not (pSD or nSD:block), in PWell = not NWell, not
    # PWell:block; a tie is Activ and pSD in PWell. the kit's DRC also
    # takes a 1 nm ring along DigiSub out of PWell; that ring is left out.
    set groups [list $shapes(activ) $shapes(psd) $shapes(nsdblock) [concat $shapes(nwell) $shapes(pwellblock)]]
    set nplus [boolean $groups {activ psd nsdblock outside} {
        set result [interval_op $activ [interval_op [interval_op $psd $nsdblock or] $outside or] not]
    }]
    set ties [boolean $groups {activ psd nsdblock outside} {
        set result [interval_op [interval_op $activ $psd and] $outside not]
    }]
    puts "lub_nplus_area_um2 = [um2 [area $nplus]]"
    puts "lub_tie_area_um2 = [um2 [area $ties]]"

    # the kit passes an N+ shape when any part of it is within 20 um of a
    # tie (by octagon sizing); here every point of it must be, by Euclidean
    # distance, which is the stricter reading. the figure is an upper bound
    # within lub_tolerance of the exact worst distance.
    if {![llength $nplus]} {
        puts "lub_worst_um = none"
        lappend verdicts "LU.b PASS"
    } elseif {![llength $ties]} {
        puts "lub_worst_um = none"
        puts stderr "rules: LU.b: N+ in the substrate but no substrate tie"
        lappend verdicts "LU.b FAIL"
        set pass 0
    } else {
        lassign [lub_worst $nplus $ties [expr {[half_units 1.0] * $lub_tolerance}] [half_units 10.0]] upper lower x y
        puts "lub_worst_um = [um $upper]"
        if {$upper <= [half_units $lub_limit]} {
            lappend verdicts "LU.b PASS"
        } else {
            puts stderr "rules: LU.b: [um $lower] um from the nearest tie at ([um $x], [um $y]) um"
            lappend verdicts "LU.b FAIL"
            set pass 0
        }
    }

    # wide-metal spacing. a gap counts where, over a stretch of its length,
    # the same two facing edges see each other across empty space and the
    # edge on one side or the other is that of the wide part; the stretch is
    # the parallel run. gaps are looked for up to gap_window only.
    # stricter than the kit's deck in three places: a notch inside one shape
    # counts, and so does a gap between two wide lines (the deck's shielded
    # sep of the layer against its own wide part reports neither), and a gap
    # whose two sides are wide over different parts counts over both together.
    dict for {layer rules} $wide_rules {
        set metal $shapes($layer)
        set base $metal
        if {$layer eq "tm2"} {
            # the kit leaves inductors (IND) out of the wide part
            set base [boolean [list $metal $shapes(ind)] {metal ind} {
                set result [interval_op $metal $ind not]
            }]
        }
        set classes {}
        set classes_t {}
        set names {}
        set widths {}
        foreach {rule width run space} $rules {
            lappend widths [half_units $width]
        }
        foreach {rule width run space} $rules wide [wide_parts $base $widths] {
            lappend classes [list $wide [half_units $run]]
            lappend classes_t [list [transpose $wide] [half_units $run]]
            lappend names $rule [expr {[string match *.f $rule] ? "${layer}_wide10" : "${layer}_wide"}] [half_units $space]
        }
        set window [half_units [dict get $gap_window $layer]]
        set across_x [smallest_gaps $metal $classes $window]
        set across_y [smallest_gaps [transpose $metal] $classes_t $window]
        foreach {rule figure space} $names class $classes gap_x $across_x gap_y $across_y {
            puts "${figure}_area_um2 = [um2 [area [lindex $class 0]]]"
            set best {}
            if {$gap_x ne ""} {
                lassign $gap_x gap run along low
                set best [list $gap $low $along]
            }
            if {$gap_y ne "" && ($best eq "" || [lindex $gap_y 0] < [lindex $best 0])} {
                lassign $gap_y gap run along low
                set best [list $gap $along $low]
            }
            if {$best eq ""} {
                puts "${figure}_space_um = none"
                lappend verdicts "$rule PASS"
            } else {
                lassign $best gap x y
                puts "${figure}_space_um = [um $gap]"
                if {$gap >= $space} {
                    lappend verdicts "$rule PASS"
                } else {
                    puts stderr "rules: $rule: [um $gap] um beside a wide line at ([um $x], [um $y]) um"
                    lappend verdicts "$rule FAIL"
                    set pass 0
                }
            }
        }
    }

    foreach verdict $verdicts {
        puts $verdict
    }
    puts [expr {$pass ? "RULES PASS" : "RULES FAIL"}]
    exit [expr {$pass ? 0 : 1}]
}

if {[catch {main $argv} message]} {
    fail "internal error: $message"
}
