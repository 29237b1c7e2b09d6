source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char liberty.tcl]
source [file join $root char libread.tcl]

set slews {0.1 1.5}
set loads {0.01 0.06 0.12}
set limit 1.5

# One arc to Y with the given tables
proc arc {from tables} {
    return [dict create from $from to Y sense negative_unate tables $tables]
}

proc pick {arcs} {
    ks::max_capacitance inv_1 Y $arcs $::slews $::loads $::limit
}

# max_capacitance pick

test lib-maxcap-past {a transition 0.1 ps past the limit at the largest load leaves the load before it} -body {
    pick [list [arc A {rise_transition {{0.2 0.5 1.0} {0.4 0.9 1.5001}}}]]
} -result 0.06

test lib-maxcap-at {a transition exactly at the limit at the largest load keeps that load} -body {
    pick [list [arc A {rise_transition {{0.2 0.5 1.0} {0.4 0.9 1.5}}}]]
} -result 0.12

test lib-maxcap-arcs-orders {the arc that breaks the limit at the smaller load sets it, in either order} -body {
    set late [arc A {rise_transition {{0.2 0.5 1.0} {0.4 0.9 1.6}}}]
    set early [arc B {rise_transition {{0.2 0.5 1.0} {0.4 1.6 1.7}}}]
    list [pick [list $late $early]] [pick [list $early $late]]
} -result {0.01 0.01}

test lib-maxcap-tables-orders {rise and fall transition of one arc are both held to the limit, in either order} -body {
    set late {{0.2 0.5 1.0} {0.4 0.9 1.6}}
    set early {{0.2 0.5 1.0} {0.4 1.6 1.7}}
    list [pick [list [arc A [list rise_transition $late fall_transition $early]]]] \
        [pick [list [arc A [list rise_transition $early fall_transition $late]]]]
} -result {0.01 0.01}

test lib-maxcap-slews {a slew other than the largest can break the limit} -body {
    pick [list [arc A {fall_transition {{0.2 1.6 1.0} {0.4 0.9 1.0}}}]]
} -result 0.01

test lib-maxcap-not-monotonic {the pick stops at the first load that breaks the limit, even if a larger load is back within it} -body {
    pick [list [arc A {rise_transition {{0.2 1.6 1.0} {0.4 0.9 1.0}}}]]
} -result 0.01

test lib-maxcap-other-output {an arc to another output does not limit this one} -body {
    set other [dict create from A to Z sense negative_unate tables {rise_transition {{1.6 1.6 1.6} {1.6 1.6 1.6}}}]
    pick [list $other [arc A {rise_transition {{0.2 0.5 1.0} {0.4 0.9 1.0}}}]]
} -result 0.12

test lib-maxcap-least-load {an output past the limit even at the least load fails} -body {
    outcome {pick [list [arc A {rise_transition {{0.2 0.5 1.0} {1.5001 1.6 1.7}}}]]}
} -result {inv_1 Y: transition is above the slew limit of 1.5 ns even at the least load 0.01 pF}

test lib-maxcap-garbled {a transition value that is not a number fails} -body {
    outcome {pick [list [arc A {rise_transition {{0.2 0.5 1.0} {0.4 0.9 1.0x}}}]]}
} -result {inv_1 A to Y: rise_transition has a value '1.0x' that is not a number}

test lib-maxcap-short-row {a transition row with a value missing fails} -body {
    outcome {pick [list [arc A {fall_transition {{0.2 0.5 1.0} {0.4 0.9}}}]]}
} -result {inv_1 A to Y: fall_transition does not have one value per load}

test lib-maxcap-short-table {a transition table with a row missing fails} -body {
    outcome {pick [list [arc A {fall_transition {{0.2 0.5 1.0}}}]]}
} -result {inv_1 A to Y: fall_transition does not have one row per slew}

test lib-maxcap-no-transition {an arc with delay tables but no transition table fails} -body {
    set good [arc A {rise_transition {{0.2 0.5 1.0} {0.4 0.9 1.0}}}]
    outcome {pick [list $good [arc B {cell_rise {{0.1 0.2 0.3} {0.2 0.3 0.4}}}]]}
} -result {inv_1 B to Y: no transition table}

test lib-maxcap-no-arc {an output without arcs fails} -body {
    outcome {pick {}}
} -result {inv_1 Y: no arc with a transition table}

# slew limit

test lib-slew-limit {the grid's own slew limit is the largest slew of its index} -body {
    set grid [ks::load_dict [file join $root char grid.tcl] grid]
    expr {[ks::slew_limit $grid] == [tcl::mathfunc::max {*}[dict get $grid slews]]}
} -result 1

test lib-slew-limit-missing {a grid without max_slew fails} -body {
    outcome {ks::slew_limit [dict create slews $slews loads $loads]}
} -result {char/grid.tcl: max_slew must be a positive number of ns}

test lib-slew-limit-garbled {a max_slew that is not a number fails} -body {
    outcome {ks::slew_limit [dict create slews $slews loads $loads max_slew 1.5ns]}
} -result {char/grid.tcl: max_slew must be a positive number of ns}

# Results of inv_1 on the small index above, with both transitions within the limit
proc small_result {} {
    set tables {
        cell_rise {{0.05 0.2 0.4} {0.3 0.5 0.7}} rise_transition {{0.2 0.5 1.0} {0.4 0.9 1.2}}
        cell_fall {{0.04 0.1 0.3} {0.2 0.4 0.6}} fall_transition {{0.1 0.4 0.8} {0.3 0.7 1.1}}
    }
    set arc [arc A $tables]
    set plan [dict create inputs A outputs Y arcs [list [dict remove $arc tables]] states {{A 0} {A 1}}]
    return [dict create slews $::slews loads $::loads plan $plan arcs [list $arc] \
        leakage {{{A 0} 0.2} {{A 1} 0.3}} pins {A {rise 0.0024 fall 0.0023}}]
}

test lib-cell-limits {inv_1's input gets the slew limit as max_transition and its output the picked max_capacitance} -body {
    set table [ks::read_table [file join $root cells inv_1.tcl] $template]
    lsearch -all -inline -regexp [ks::lib_cell $template $table [small_result] 1.5] {max_}
} -result {{            max_transition : 1.5;} {            max_capacitance : 0.12;}}

test lib-cell-limit-past-slews {a slew limit 0.1 ps past the largest slew of the tables fails} -body {
    set table [ks::read_table [file join $root cells inv_1.tcl] $template]
    outcome {ks::lib_cell $template $table [small_result] 1.5001}
} -result {inv_1: the slew limit of 1.5001 ns lies past the largest slew of its tables}

# Written Liberty at tt, from the characteriser's results in build/char

set typical_lib [file join [temporaryDirectory] keeperslice__tt_025C_1v80.lib]

proc write_typical {} {
    file delete $::typical_lib
    exec [info nameofexecutable] [file join $::root char liberty.tcl] tt_025C_1v80 $::typical_lib inv_1 tap_1 2>@1
    return [ks::parse_liberty $::typical_lib]
}

test lib-written-limits {every input has the slew limit, every output a max_capacitance, and tap_1 neither} -body {
    set library [write_typical]
    set grid [ks::load_dict [file join $root char grid.tcl] grid]
    set limit [ks::slew_limit $grid]
    set found [list default [expr {[ks::attribute $library default_max_transition] == $limit}]]
    foreach cell {inv_1 tap_1} {
        foreach pin [ks::children [ks::lib_cell_group $library $cell] pin] {
            set attributes [lindex $pin 2]
            switch [dict get $attributes direction] {
                input {
                    lappend found "$cell [lindex $pin 1]" [expr {[dict get $attributes max_transition] == $limit}]
                }
                output {
                    lappend found "$cell [lindex $pin 1]" [expr {[dict get $attributes max_capacitance] in [dict get $grid loads]}]
                }
            }
        }
    }
    set found
} -cleanup {
    file delete $typical_lib
} -result {default 1 {inv_1 A} 1 {inv_1 Y} 1}

# Max capacitance violations that OpenSTA reports for inv_1 driving a port loaded with each value
proc sta_violations {path loads} {
    set script [file join [temporaryDirectory] lib_sta.tcl]
    set lines [list "read_liberty {$path}" "read_verilog {[file join $::cases lib_inv_port.v]}" \
        "link_design lib_inv_port"]
    foreach load $loads {
        lappend lines "set_load $load \[get_ports Y\]" "puts {KS load $load}" \
            "report_check_types -max_capacitance -violators"
    }
    ks::write_text $script [join $lines \n]
    try {
        set output [exec sta -no_init -no_splash -exit $script 2>@1]
    } finally {
        file delete $script
    }
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^KS load (\S+)$} $line -> load]} {
            dict set found $load {}
        } elseif {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \(VIOLATED\)$} $line -> pin limit capacitance slack]} {
            dict lappend found $load [list $pin $limit $capacitance]
        }
    }
    return $found
}

test lib-sta-past-table {OpenSTA flags inv_1 driving 0.2 pF, past the end of its table, and passes 0.05 pF} -body {
    set library [write_typical]
    set pin [lsearch -inline -index 1 [ks::children [ks::lib_cell_group $library inv_1] pin] Y]
    set limit [format %.2f [ks::attribute $pin max_capacitance]]
    set found [sta_violations $typical_lib {0.2 0.05}]
    dict for {load rows} $found {
        dict set found $load [lmap row $rows {lreplace $row 1 1 [expr {[lindex $row 1] eq $limit ? "max_capacitance" : [lindex $row 1]}]}]
    }
    set found
} -cleanup {
    file delete $typical_lib
} -result {0.2 {{driver/Y max_capacitance 0.20}} 0.05 {}}

# fast and mixed domino cells

source [file join $root char plan.tcl]

# leakage_power of every state in which CLK is high and the function true, by its when
proc discharged_leakage {path cell function} {
    set result [dict create]
    foreach group [ks::children [ks::lib_cell_group [ks::parse_liberty $path] $cell] leakage_power] {
        set when [ks::attribute $group when]
        set state {}
        foreach term [split $when &] {
            lappend state [string trimleft $term !] [expr {[string index $term 0] ne "!"}]
        }
        if {[ks::evaluate $function $state]} {
            dict set result $when [ks::attribute $group value]
        }
    }
    return $result
}

# Mismatches over 0.5% between two cells' discharged states
proc discharged_mismatches {path first second function} {
    set ours [discharged_leakage $path $first $function]
    set theirs [discharged_leakage $path $second $function]
    if {[dict size $ours] == 0 || [lsort [dict keys $ours]] ne [lsort [dict keys $theirs]]} {
        error "$path: $first and $second have different discharged states"
    }
    set misses {}
    dict for {when value} $ours {
        set other [dict get $theirs $when]
        if {abs($value - $other) > 0.005 * $other} {
            lappend misses "[file tail $path] $when: $value against $other"
        }
    }
    return $misses
}

# With X discharged and Y high the output pfet, the only device in which the mixed
# dom_ao21_1 differs from the fast one, is on, so both cells leak alike there.
test lib-fast-mixed-discharged {dom_ao21_1_fast and dom_ao21_1_mixed leak within 0.5% in every discharged state at every corner} -body {
    set misses {}
    foreach path [lsort [glob -directory [file join $root lib] keeperslice__*.lib]] {
        lappend misses {*}[discharged_mismatches $path dom_ao21_1_fast dom_ao21_1_mixed {((A1&A2)|B1)&CLK}]
    }
    set misses
} -result {}

test lib-fast-mixed-discharged-case {a discharged state 0.6% apart between the two cells is found} -body {
    discharged_mismatches [file join $cases liberty_discharged.lib] dom_ao21_1_fast dom_ao21_1_mixed {((A1&A2)|B1)&CLK}
} -result {{liberty_discharged.lib A1&A2&!B1&CLK: 8.05 against 8.0}}

test lib-fast-mixed-discharged-missing {a cell without discharged states fails} -body {
    outcome {discharged_mismatches [file join $cases liberty_discharged.lib] dom_ao21_1_fast dom_and2_1_none {((A1&A2)|B1)&CLK}}
} -match glob -result {*no cell dom_and2_1_none}

finish
