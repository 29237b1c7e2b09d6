# Read an ngspice log of our deck and turn it into table values

namespace eval ks {}

# Tcl's double also takes nan and inf, which no figure of ours may be
proc ks::number {text what} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value]
            || $value != $value || abs($value) > 1e300} {
        error "ngspice output: $what is '$text', not a number"
    }
    return $value
}

# Greatest of a list; an empty list is an error, never a zero
proc ks::worst {values} {
    if {[llength $values] == 0} {
        error "no value to pick the worst from"
    }
    set result [ks::number [lindex $values 0] "a value"]
    foreach value [lrange $values 1 end] {
        set value [ks::number $value "a value"]
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

# Element by element worst of several tables of one shape
proc ks::worst_table {tables} {
    if {[llength $tables] == 0} {
        error "no table to pick the worst from"
    }
    set result {}
    set rows [llength [lindex $tables 0]]
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        set columns [llength [lindex $tables 0 $row]]
        for {set column 0} {$column < $columns} {incr column} {
            set values {}
            foreach table $tables {
                if {[llength $table] != $rows || [llength [lindex $table $row]] != $columns} {
                    error "tables of different shapes"
                }
                lappend values [lindex $table $row $column]
            }
            lappend line [ks::worst $values]
        }
        lappend result $line
    }
    return $result
}

# The "KS" lines of one of our ngspice logs, each as its words after "KS" (empty
# fields kept, where a measure found nothing), once the run is seen to have finished
proc ks::read_records {path} {
    set text [ks::read_text $path "ngspice output"]
    set records {}
    set started 0
    set ended 0
    foreach line [split $text \n] {
        if {![string match "KS *" $line]} continue
        set words [lrange [split [string trimright $line] " "] 1 end]
        switch -- [lindex $words 0] {
            start { set started 1 }
            end { set ended 1 }
            default { lappend records $words }
        }
    }
    if {!$started || !$ended} {
        error "ngspice output $path: the run did not finish (no start or end record)"
    }
    return $records
}

# Records of the characteriser's log: {arc {grid a c s l} {fields}} and {leak i value}
proc ks::read_log {path} {
    set records [dict create arc {} leak {}]
    foreach words [ks::read_records $path] {
        switch -- [lindex $words 0] {
            arc {
                if {[llength $words] != 12} {
                    error "ngspice output $path: a measure is missing in 'KS [join $words]'"
                }
                set key [lrange $words 1 5]
                set fields {}
                foreach name {window delay at_low at_high supply_charge input_charge} text [lrange $words 6 end] {
                    dict set fields $name [ks::number $text "$name of arc point $key"]
                }
                dict set records arc $key $fields
            }
            nodes {}
            leak {
                if {[llength $words] != 3} {
                    error "ngspice output $path: leakage record 'KS [join $words]' is garbled"
                }
                dict set records leak [lindex $words 1] [ks::number [lindex $words 2] "leakage of state [lindex $words 1]"]
            }
            default {
                error "ngspice output $path: unknown record 'KS [join $words]'"
            }
        }
    }
    dict set records nodes [ks::read_nodes $path]
    return $records
}

# Node voltages that 'print all' wrote after each leakage operating point, between
# "KS nodes STATE" and "KS nodes end". Device and branch vectors (names with #) are left out.
proc ks::read_nodes {path} {
    set nodes [dict create]
    set state ""
    foreach line [split [ks::read_text $path "ngspice output"] \n] {
        if {[regexp {^KS nodes (\S+)\s*$} $line -> tag]} {
            if {$tag eq "end"} {
                if {$state eq ""} {
                    error "ngspice output $path: 'KS nodes end' with no block open"
                }
                set state ""
            } else {
                if {$state ne ""} {
                    error "ngspice output $path: node block $state has no end"
                }
                set state $tag
                dict set nodes $state {}
            }
            continue
        }
        if {$state ne "" && [string match "KS *" $line]} {
            error "ngspice output $path: node block $state has no end"
        }
        set line [string trim $line]
        if {$state eq "" || $line eq ""} continue
        if {![regexp {^(\S+)\s*=\s*(\S+)$} $line -> name value]} {
            error "ngspice output $path: node line '$line' of state $state is garbled"
        }
        if {[string first # $name] >= 0} continue
        dict set nodes $state $name [ks::number $value "voltage of $name in state $state"]
    }
    if {$state ne ""} {
        error "ngspice output $path: node block $state has no end"
    }
    return $nodes
}

namespace eval ks {
    # a solved X or Y must lie this share of VDD from its expected level, and no node
    # further than rail_margin volts outside the rails
    variable state_share 0.1
    variable rail_margin 0.005
}

# Levels that a leakage state fixes: each output from its function and, in a domino
# cell, X as the complement of Y, which is the level a precharge leaves
proc ks::state_levels {table state vdd} {
    set levels [dict create]
    if {![dict exists $table function]} {
        return $levels
    }
    dict for {output function} [dict get $table function] {
        set high [ks::evaluate $function $state]
        if {[dict exists $table kind] && [dict get $table kind] eq "domino"} {
            dict set levels xdut.[string tolower [ks::dynamic_node $table]] [expr {$high ? 0.0 : double($vdd)}]
        }
        dict set levels [string tolower $output] [expr {$high ? double($vdd) : 0.0}]
    }
    return $levels
}

# Every leakage operating point against the state it stands for. A solution on the
# other branch or a node pushed past a rail stops the run, naming cell, corner and state.
proc ks::check_states {records plan table corner} {
    variable state_share
    variable rail_margin
    set vdd [dict get $corner vdd]
    set index 0
    foreach state [dict get $plan states] {
        set where "[dict get $table name] at [dict get $corner name], leakage state [ks::state_text $state]"
        if {![dict exists $records nodes $index]} {
            error "$where: no node voltages in the ngspice output"
        }
        set nodes [dict get $records nodes $index]
        dict for {node level} [ks::state_levels $table $state $vdd] {
            if {![dict exists $nodes $node]} {
                error "$where: no voltage for $node"
            }
            set value [dict get $nodes $node]
            if {abs($value - $level) > $state_share * $vdd} {
                error "$where: $node solved at [format %.4g $value] V, not within [format %.3g [expr {$state_share * $vdd}]] V of [format %.3g $level] V"
            }
        }
        dict for {node value} $nodes {
            if {$value < -$rail_margin || $value > $vdd + $rail_margin} {
                error "$where: $node solved at [format %.6g $value] V, more than [format %.3g $rail_margin] V outside the rails"
            }
        }
        incr index
    }
    return $index
}

proc ks::state_text {state} {
    return [join [lmap {pin value} $state {string cat $pin = $value}]]
}

proc ks::record {records key} {
    if {![dict exists $records arc $key]} {
        error "ngspice output: no record for arc point $key"
    }
    return [dict get $records arc $key]
}

# Tables, pin capacitances and leakage of one cell at one corner, from one grid's records
proc ks::reduce {records plan corner grid_tag grid} {
    set vdd [dict get $corner vdd]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set states [dict get $plan states]

    set leakage {}
    set index 0
    foreach state $states {
        if {![dict exists $records leak $index]} {
            error "ngspice output: no leakage for state $index"
        }
        set current [dict get $records leak $index]
        lappend leakage [list $state [expr {$current * $vdd * 1e9}]]
        incr index
    }
    set mean_leak_w [expr {[tcl::mathop::+ 0.0 {*}[lmap entry $leakage {lindex $entry 1}]] / [llength $leakage] * 1e-9}]

    set pins [dict create]
    set arcs {}
    set arc_index 0
    foreach arc [dict get $plan arcs] {
        set from [dict get $arc from]
        set by_edge [dict create]
        set case_index 0
        foreach case [dict get $arc cases] {
            set edge [dict get $case output_edge]
            set delay {}
            set transition {}
            set energy {}
            for {set s 0} {$s < [llength $slews]} {incr s} {
                set delay_row {}
                set transition_row {}
                set energy_row {}
                for {set l 0} {$l < [llength $loads]} {incr l} {
                    set fields [ks::record $records [list $grid_tag $arc_index $case_index $s $l]]
                    set load [lindex $loads $l]
                    lappend delay_row [expr {[dict get $fields delay] * 1e9}]
                    lappend transition_row [expr {abs([dict get $fields at_high] - [dict get $fields at_low]) * 1e9}]
                    set supplied [expr {-[dict get $fields supply_charge] * $vdd * 1e12}]
                    set leak [expr {$mean_leak_w * [dict get $fields window] * 1e12}]
                    set charged [expr {$edge eq "rise" ? $load * $vdd * $vdd : 0.0}]
                    lappend energy_row [expr {$supplied - $leak - $charged}]
                }
                lappend delay $delay_row
                lappend transition $transition_row
                lappend energy $energy_row
            }
            dict lappend by_edge $edge [list $delay $transition $energy]

            set middle [expr {[llength $slews] / 2}]
            set fields [ks::record $records [list $grid_tag $arc_index $case_index $middle 0]]
            set capacitance [expr {abs([dict get $fields input_charge]) / $vdd * 1e12}]
            dict lappend pins $from [dict get $case input_edge] $capacitance
            incr case_index
        }
        set tables [dict create]
        dict for {edge entries} $by_edge {
            dict set tables cell_$edge [ks::worst_table [lmap entry $entries {lindex $entry 0}]]
            dict set tables ${edge}_transition [ks::worst_table [lmap entry $entries {lindex $entry 1}]]
            dict set tables ${edge}_power [ks::worst_table [lmap entry $entries {lindex $entry 2}]]
        }
        lappend arcs [dict create from $from to [dict get $arc to] sense [dict get $arc sense] tables $tables]
        incr arc_index
    }

    # A domino data input only rises, so it has no fall capacitance
    set capacitances [dict create]
    dict for {pin entries} $pins {
        set by_edge [dict create]
        foreach {edge value} $entries {
            dict lappend by_edge $edge $value
        }
        foreach edge {rise fall} {
            if {[dict exists $by_edge $edge]} {
                dict set capacitances $pin $edge [ks::worst [dict get $by_edge $edge]]
            }
        }
    }
    return [dict create slews $slews loads $loads arcs $arcs pins $capacitances leakage $leakage]
}

# Geometric midpoints of neighbouring index values
proc ks::midpoints {values} {
    set result {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend result [format %.4g [expr {sqrt($low * $high)}]]
    }
    return $result
}

proc ks::ends_and_middle {values} {
    return [lsort -real -unique [list [lindex $values 0] [lindex $values [expr {[llength $values] / 2}]] [lindex $values end]]]
}

# Linear interpolation in both indexes, as a timing tool reads a table
proc ks::interpolate {table slews loads slew load} {
    set i [ks::interval $slews $slew]
    set j [ks::interval $loads $load]
    set s0 [lindex $slews $i]
    set s1 [lindex $slews [expr {$i + 1}]]
    set l0 [lindex $loads $j]
    set l1 [lindex $loads [expr {$j + 1}]]
    set u [expr {($slew - $s0) / double($s1 - $s0)}]
    set v [expr {($load - $l0) / double($l1 - $l0)}]
    set v00 [lindex $table $i $j]
    set v01 [lindex $table $i [expr {$j + 1}]]
    set v10 [lindex $table [expr {$i + 1}] $j]
    set v11 [lindex $table [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01 + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}

proc ks::interval {index value} {
    set count [llength $index]
    if {$count < 2 || $value < [lindex $index 0] || $value > [lindex $index end]} {
        error "index value $value lies outside [lindex $index 0] to [lindex $index end]"
    }
    for {set k 0} {$k < $count - 2} {incr k} {
        if {$value <= [lindex $index [expr {$k + 1}]]} {
            return $k
        }
    }
    return [expr {$count - 2}]
}

namespace eval ks {
    # a midpoint joins the index where the table misses it by both of these
    variable bend_percent 2.0
    variable bend_ns 0.001
}

# Midpoints along one axis ("slews" or "loads") where a timing table misses the simulation
proc ks::bends {base probe axis} {
    variable bend_percent
    variable bend_ns
    set added {}
    set probe_slews [dict get $probe slews]
    set probe_loads [dict get $probe loads]
    foreach base_arc [dict get $base arcs] probe_arc [dict get $probe arcs] {
        dict for {name table} [dict get $base_arc tables] {
            if {[string match *_power $name]} continue
            set simulated [dict get $probe_arc tables $name]
            for {set i 0} {$i < [llength $probe_slews]} {incr i} {
                for {set j 0} {$j < [llength $probe_loads]} {incr j} {
                    set slew [lindex $probe_slews $i]
                    set load [lindex $probe_loads $j]
                    set value [lindex $simulated $i $j]
                    set estimate [ks::interpolate $table [dict get $base slews] [dict get $base loads] $slew $load]
                    set miss [expr {abs($estimate - $value)}]
                    if {$miss > $bend_ns && $miss > abs($value) * $bend_percent / 100.0} {
                        lappend added [expr {$axis eq "slews" ? $slew : $load}]
                    }
                }
            }
        }
    }
    return [lsort -real -unique $added]
}
