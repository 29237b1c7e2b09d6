# Liberty for one corner: tclsh char/liberty.tcl CORNER OUT CELL...

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root gen table.tcl]
source [file join $here corners.tcl]

proc ks::lib_number {value} {
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc ks::lib_list {values} {
    return "\"[join [lmap value $values {ks::lib_number $value}] {, }]\""
}

# when-condition of an input state, such as A&!B
proc ks::when {state} {
    set terms {}
    foreach {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc ks::lib_table {indent name slews loads values} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ([expr {[string match *_power $name] ? "energy" : "timing"}]) \{"]
    lappend lines "$pad    index_1 ([ks::lib_list $slews]);"
    lappend lines "$pad    index_2 ([ks::lib_list $loads]);"
    set rows [lmap row $values {ks::lib_list $row}]
    lappend lines "$pad    values ([join $rows ", \\\n$pad            "]);"
    lappend lines "$pad\}"
    return $lines
}

proc ks::slew_limit {grid} {
    if {![dict exists $grid max_slew] || ![ks::is_number [dict get $grid max_slew]] || [dict get $grid max_slew] <= 0} {
        error "char/grid.tcl: max_slew must be a positive number of ns"
    }
    return [dict get $grid max_slew]
}

# Largest load of the index at which every transition table of the output stays within
# the slew limit. We stop at the first load that breaks it, so every smaller load is within
# the limit even where a table is not monotonic.
proc ks::max_capacitance {cell pin arcs slews loads limit} {
    set tables {}
    foreach arc $arcs {
        if {[dict get $arc to] ne $pin} continue
        set arc_name "$cell [dict get $arc from] to $pin"
        set found 0
        foreach name {rise_transition fall_transition} {
            if {![dict exists $arc tables $name]} continue
            set values [dict get $arc tables $name]
            if {[catch {llength $values} rows] || $rows != [llength $slews]} {
                error "$arc_name: $name does not have one row per slew"
            }
            foreach row $values {
                if {[catch {llength $row} columns] || $columns != [llength $loads]} {
                    error "$arc_name: $name does not have one value per load"
                }
                foreach value $row {
                    if {![ks::is_number $value]} {
                        error "$arc_name: $name has a value '$value' that is not a number"
                    }
                }
            }
            lappend tables $values
            incr found
        }
        if {$found == 0} {
            error "$arc_name: no transition table"
        }
    }
    if {[llength $tables] == 0} {
        error "$cell $pin: no arc with a transition table"
    }

    set chosen {}
    for {set column 0} {$column < [llength $loads]} {incr column} {
        set worst [tcl::mathfunc::max {*}[concat {*}[lmap values $tables {
            lmap row $values {lindex $row $column}
        }]]]
        if {$worst > $limit} break
        set chosen [lindex $loads $column]
    }
    if {$chosen eq ""} {
        error "$cell $pin: transition is above the slew limit of $limit ns even at the least load [lindex $loads 0] pF"
    }
    return $chosen
}

proc ks::lib_cell {template table result limit} {
    set cell [dict get $table name]
    set width [expr {[dict get $table sites] * [dict get $template site_width]}]
    set area [expr {$width * [dict get $template height]}]
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set plan [dict get $result plan]

    # Refuse a limit past the slew index, because a tool would extrapolate every table up to it
    if {$limit > [tcl::mathfunc::max {*}$slews]} {
        error "$cell: the slew limit of $limit ns lies past the largest slew of its tables"
    }
    set leakage [dict get $result leakage]
    set mean [expr {[tcl::mathop::+ 0.0 {*}[lmap entry $leakage {lindex $entry 1}]] / [llength $leakage]}]

    set lines [list "    cell (\"$cell\") \{" "        area : [ks::lib_number $area];"]
    if {[dict get $table kind] in {tap fill}} {
        lappend lines "        dont_touch : true;" "        dont_use : true;"
    }
    lappend lines "        cell_leakage_power : [ks::lib_number $mean];"
    foreach entry $leakage {
        lassign $entry state value
        if {[llength $state] == 0} continue
        lappend lines "        leakage_power () \{" \
            "            when : \"[ks::when $state]\";" \
            "            value : [ks::lib_number $value];" \
            "        \}"
    }
    lappend lines "        pg_pin (\"VPWR\") \{" "            pg_type : primary_power;" \
        "            voltage_name : \"VPWR\";" "        \}"
    lappend lines "        pg_pin (\"VGND\") \{" "            pg_type : primary_ground;" \
        "            voltage_name : \"VGND\";" "        \}"

    set clocks [expr {[dict exists $table clock_pins] ? [dict get $table clock_pins] : {}}]
    foreach pin [dict get $plan inputs] {
        set capacitance [expr {[dict exists $result pins $pin] ? [dict get $result pins $pin] : {}}]
        set edges {}
        foreach edge {rise fall} {
            if {[dict exists $capacitance $edge]} {
                lappend edges $edge
            }
        }
        if {[llength $edges] == 0} {
            error "$cell: no capacitance for pin $pin"
        }
        lappend lines "        pin (\"$pin\") \{" "            direction : input;"
        if {$pin in $clocks} {
            lappend lines "            clock : true;"
        }
        lappend lines "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";" \
            "            capacitance : [ks::lib_number [tcl::mathfunc::max {*}[lmap edge $edges {dict get $capacitance $edge}]]];"
        foreach edge $edges {
            lappend lines "            ${edge}_capacitance : [ks::lib_number [dict get $capacitance $edge]];"
        }
        lappend lines "            max_transition : [ks::lib_number $limit];" "        \}"
    }
    foreach pin [dict get $plan outputs] {
        set capacitance [ks::max_capacitance $cell $pin [dict get $result arcs] $slews $loads $limit]
        lappend lines "        pin (\"$pin\") \{" "            direction : output;" \
            "            function : \"[dict get $table function $pin]\";" \
            "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";" \
            "            max_capacitance : [ks::lib_number $capacitance];"
        foreach arc [dict get $result arcs] {
            if {[dict get $arc to] ne $pin} continue
            set tables [dict get $arc tables]
            lappend lines "            timing () \{" \
                "                related_pin : \"[dict get $arc from]\";" \
                "                timing_sense : [dict get $arc sense];" \
                "                timing_type : combinational;"
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                if {[dict exists $tables $name]} {
                    lappend lines {*}[ks::lib_table 16 $name $slews $loads [dict get $tables $name]]
                }
            }
            lappend lines "            \}" "            internal_power () \{" \
                "                related_pin : \"[dict get $arc from]\";"
            foreach name {rise_power fall_power} {
                if {[dict exists $tables $name]} {
                    lappend lines {*}[ks::lib_table 16 $name $slews $loads [dict get $tables $name]]
                }
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

proc ks::write_liberty {root corner_name out cells} {
    set template [ks::read_template [file join $root template ks12t.tcl]]
    set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
    if {![dict exists $corners $corner_name]} {
        error "no corner $corner_name in the limits"
    }
    set corner [dict get $corners $corner_name]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set library keeperslice__$corner_name

    set grid [ks::load_dict [file join $root char grid.tcl] grid]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set limit [ks::slew_limit $grid]
    set body {}
    foreach cell $cells {
        set table [ks::read_table [file join $root cells $cell.tcl] $template]
        set path [file join $root build char $cell $corner_name results.tcl]
        set result [ks::read_text $path "results of $cell at $corner_name (characterise it first)"]
        foreach key {slews loads plan leakage arcs pins} {
            if {[catch {dict exists $result $key} present] || !$present} {
                error "$path: no $key in the results"
            }
        }
        lappend body {*}[ks::lib_cell $template $table $result $limit]
    }

    set lines [list "/* Generated by char/liberty.tcl from ngspice runs on the netlists of signoff extract; do not edit */"]
    lappend lines "library (\"$library\") \{" \
        "    technology (cmos);" \
        "    delay_model : table_lookup;" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1, pf);" \
        "    input_threshold_pct_rise : 50;" \
        "    input_threshold_pct_fall : 50;" \
        "    output_threshold_pct_rise : 50;" \
        "    output_threshold_pct_fall : 50;" \
        "    slew_lower_threshold_pct_rise : 20;" \
        "    slew_lower_threshold_pct_fall : 20;" \
        "    slew_upper_threshold_pct_rise : 80;" \
        "    slew_upper_threshold_pct_fall : 80;" \
        "    slew_derate_from_library : 1;" \
        "    default_max_transition : [ks::lib_number $limit];" \
        "    nom_process : 1;" \
        "    nom_temperature : [ks::lib_number $temp];" \
        "    nom_voltage : [ks::lib_number $vdd];" \
        "    voltage_map (\"VPWR\", [ks::lib_number $vdd]);" \
        "    voltage_map (\"VGND\", 0);" \
        "    operating_conditions (\"$corner_name\") \{" \
        "        process : 1;" \
        "        temperature : [ks::lib_number $temp];" \
        "        voltage : [ks::lib_number $vdd];" \
        "    \}" \
        "    default_operating_conditions : \"$corner_name\";" \
        "    lu_table_template (timing) \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 ([ks::lib_list $slews]);" \
        "        index_2 ([ks::lib_list $loads]);" \
        "    \}" \
        "    power_lut_template (energy) \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 ([ks::lib_list $slews]);" \
        "        index_2 ([ks::lib_list $loads]);" \
        "    \}"
    lappend lines {*}$body "\}"
    ks::write_text $out [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh char/liberty.tcl CORNER OUT CELL..."
        exit 2
    }
    if {[catch {ks::write_liberty $root [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr "liberty: $message"
        exit 1
    }
}
