source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {corners plan deck measure libread characterise liberty verilog} {
    source [file join $root char $part.tcl]
}
set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
set typical [dict get $corners tt_025C_1v80]
set table [ks::read_table [file join $root cells dom_ao21_1_fast.tcl] $template]
set plan [ks::cell_plan $table]
set point {slews {0.08} loads {0.004}}

proc arc_of {plan from} {
    lsearch -inline -index 1 [dict get $plan arcs] $from
}

proc case_index {plan from side edge} {
    set index 0
    foreach case [dict get [arc_of $plan $from] cases] {
        if {[dict get $case side] eq $side && [dict get $case input_edge] eq $edge} {
            return $index
        }
        incr index
    }
    error "no $edge case of $from with side $side"
}

# A domino table with some keys replaced
proc variant {changes} {
    dict merge {name dom_test kind domino ports {A B CLK Y VGND VPWR} function {Y ((A|B)&CLK)}
        clock_pins {CLK} precharge !CLK} $changes
}

# plan

test domino-plan-arcs {dom_ao21_1_fast has a positive unate arc from each data input and from CLK} -body {
    lmap arc [dict get $plan arcs] {list [dict get $arc from] [dict get $arc to] [dict get $arc sense] [llength [dict get $arc cases]]}
} -result {{A1 Y positive_unate 1} {A2 Y positive_unate 1} {B1 Y positive_unate 3} {CLK Y positive_unate 10}}

test domino-plan-data-cases {each data arc rises in every side state with CLK high where its input alone raises Y} -body {
    lmap from {A1 A2 B1} {
        list $from [lmap case [dict get [arc_of $plan $from] cases] {
            list [dict get $case side] [dict get $case input_edge] [dict get $case output_edge]
        }]
    }
} -result {{A1 {{{A2 1 B1 0 CLK 1} rise rise}}} {A2 {{{A1 1 B1 0 CLK 1} rise rise}}} {B1 {{{A1 0 A2 0 CLK 1} rise rise} {{A1 0 A2 1 CLK 1} rise rise} {{A1 1 A2 0 CLK 1} rise rise}}}}

test domino-plan-clock-cases {CLK rises and falls in each of the five data states that make the function true} -body {
    set sides {}
    foreach case [dict get [arc_of $plan CLK] cases] {
        dict lappend sides [dict get $case input_edge] [join [dict values [dict get $case side]] ""]
    }
    list $sides [lsort -unique [lmap case [dict get [arc_of $plan CLK] cases] {
        expr {[dict get $case input_edge] eq [dict get $case output_edge]}
    }]]
} -result {{rise {001 011 101 110 111} fall {001 011 101 110 111}} 1}

test domino-plan-states {sixteen leakage states over A1 A2 B1 CLK, with CLK as the clock} -body {
    set states [dict get $plan states]
    list [llength $states] [lindex $states 0] [lindex $states 9] [lindex $states end] [dict get $plan clock]
} -result {16 {A1 0 A2 0 B1 0 CLK 0} {A1 1 A2 0 B1 0 CLK 1} {A1 1 A2 1 B1 1 CLK 1} CLK}

test domino-plan-static {a static plan names no clock, so its deck keeps the static sequence} -body {
    dict exists [ks::cell_plan {name inv_1 kind static ports {A Y VGND VPWR} function {Y !A}}] clock
} -result 0

test domino-plan-precharge-polarity {a precharge on CLK high is refused} -body {
    outcome {ks::cell_plan [variant {precharge CLK}]}
} -result {domino cell dom_test: precharge 'CLK' is not !CLOCK for a pin of clock_pins {CLK}}

test domino-plan-precharge-other-pin {a precharge on a pin outside clock_pins is refused} -body {
    outcome {ks::cell_plan [variant {precharge !A}]}
} -result {domino cell dom_test: precharge '!A' is not !CLOCK for a pin of clock_pins {CLK}}

test domino-plan-no-precharge {a domino table without precharge is refused} -body {
    outcome {ks::cell_plan [dict remove [variant {}] precharge]}
} -result {domino cell dom_test: no precharge}

test domino-plan-not-monotonic {a function that falls as a data input rises is refused} -body {
    outcome {ks::cell_plan [variant {function {Y (!A&B&CLK)}}]}
} -result {domino cell dom_test: Y falls as A rises, so the function is not monotonic}

test domino-plan-high-in-precharge {a function that is true with CLK low is refused} -body {
    outcome {ks::cell_plan [variant {function {Y ((A&CLK)|B)}}]}
} -result {domino cell dom_test: Y is high while CLK is low}

test domino-plan-never-rises {a function that is never true is refused} -body {
    outcome {ks::cell_plan [variant {function {Y (A&!A&CLK)}}]}
} -result {domino cell dom_test: Y never rises}

# input sequence

test domino-edge-data {a data input ramps 0.3 ns after CLK has risen, with the sides held and X precharged at time 0} -body {
    set arc [arc_of $plan A1]
    lassign [ks::domino_edge $plan $arc [lindex [dict get $arc cases] 0] 1.8 1e-9] start pwls
    list [ks::fmt $start] [dict get $pwls CLK] [dict get $pwls A1] [dict get $pwls A2] [dict get $pwls B1]
} -result {4.16667e-10 {0 0 1e-10 0 1.16667e-10 1.8} {0 0 4.16667e-10 0 1.41667e-09 1.8} {0 1.8 1e-12 1.8} {0 0 1e-12 0}}

test domino-edge-clock-rise {CLK ramps up from a precharged start with the data inputs held} -body {
    set arc [arc_of $plan CLK]
    set case [lindex [dict get $arc cases] [case_index $plan CLK {A1 1 A2 1 B1 0} rise]]
    lassign [ks::domino_edge $plan $arc $case 1.8 1e-9] start pwls
    list [ks::fmt $start] $pwls
} -result {1e-10 {A1 {0 1.8 1e-12 1.8} A2 {0 1.8 1e-12 1.8} B1 {0 0 1e-12 0} CLK {0 0 1e-10 0 1.1e-09 1.8}}}

test domino-edge-clock-fall {CLK ramps down from an evaluated start, where the function is true} -body {
    set arc [arc_of $plan CLK]
    set case [lindex [dict get $arc cases] [case_index $plan CLK {A1 1 A2 1 B1 0} fall]]
    lassign [ks::domino_edge $plan $arc $case 1.8 1e-9] start pwls
    list [ks::fmt $start] [dict get $pwls CLK]
} -result {1e-10 {0 1.8 1e-10 1.8 1.1e-09 0}}

test domino-window {a domino step stays within 2 ps and a hundredth of the load's allowance, and a static window allows 120 ps per fF} -body {
    lmap {domino ramp load} {1 1.66667e-11 0.0005 1 2.5e-9 0.12 1 2.5e-9 0.01 0 1.66667e-11 0.0005 0 1.66667e-11 0.12} {
        lmap value [ks::window $domino 1e-10 $ramp $load] {ks::fmt $value}
    }
} -result {{6.36667e-10 2e-12} {7.9e-09 4.8e-11} {3.5e-09 5e-12} {1.26e-09 8.33335e-13} {1.56e-08 8.33335e-13}}

# deck

set deck_path [file join [temporaryDirectory] domino_deck.sp]

proc write_domino_deck {grid} {
    ks::write_deck $::deck_path dom_ao21_1_fast $::table $::typical $::plan \
        [file join $::root schematics dom_ao21_1_fast.spice] $::env(PDK_ROOT) [list base $grid] gmin=1e-15
    return [split [ks::read_text $::deck_path deck] \n]
}

test domino-deck-leakage {every leakage state takes an operating point, with nodesets on X and Y in a domino deck} -body {
    set lines [write_domino_deck $point]
    list [llength [lsearch -all -exact $lines op]] [llength [lsearch -all -regexp $lines {^echo KS leak }]] \
        [lsearch -all -inline -glob $lines .nodeset*] [llength [lsearch -all -regexp $lines {^tran }]]
} -cleanup {
    file delete $deck_path
} -result {16 16 {{.nodeset v(xdut.x)={ks_x} v(y)={ks_y}}} 15}

# The five states with CLK high and the function true come after the switch to X low, Y high
test domino-deck-leakage-levels {leakage states are grouped by the levels of X and Y, each group after its nodesets, all at the leakage abstol} -body {
    set lines [write_domino_deck $point]
    set start [lsearch -exact $lines "option abstol=1e-15"]
    set groups {}
    set current {}
    foreach line [lrange $lines $start end] {
        if {[regexp {^alterparam ks_x=(\S+)} $line -> level]} {
            set current $level
        } elseif {[regexp {^echo KS leak (\d+) } $line -> state]} {
            dict lappend groups $current $state
        }
    }
    list [expr {$start > [lsearch -regexp $lines {^tran }]}] [llength [lsearch -all -exact $lines reset]] \
        [llength [lsearch -all -exact $lines "option abstol=1e-15"]] $groups
} -cleanup {
    file delete $deck_path
} -result {1 2 3 {1.8 {0 1 2 4 5 6 8 9 10 12 14} 0 {3 7 11 13 15}}}

test domino-state-levels {X is the complement of Y, which follows the function with CLK} -body {
    lmap state {{A1 1 A2 1 B1 0 CLK 1} {A1 0 A2 0 B1 0 CLK 1} {A1 1 A2 1 B1 1 CLK 0}} {
        ks::state_levels $table $state 1.8
    }
} -result {{xdut.x 0.0 y 1.8} {xdut.x 1.8 y 0.0} {xdut.x 1.8 y 0.0}}

# solution check

set one_state [dict replace $plan states {{A1 0 A2 0 B1 0 CLK 1}}]
set slow [dict get $corners ss_100C_1v60]

proc solved {x y {others {}}} {
    dict create nodes [dict create 0 [dict merge [dict create a1 0.0 a2 0.0 b1 0.0 clk 1.6 vgnd 0.0 vpwr 1.6 xdut.n1 0.01 xdut.x $x y $y] $others]]
}

test check-states-inside {X and Y inside 10% of VDD of their levels, every node inside the rails, pass} -body {
    ks::check_states [solved 1.441 0.159 {xdut.nf -0.0049 xdut.n1 1.6049}] $one_state $table $slow
} -result 1

test check-states-x-past {X 0.161 V from its level at 1.6 V fails} -body {
    outcome {ks::check_states [solved 1.439 0.0] $one_state $table $slow}
} -result {dom_ao21_1_fast at ss_100C_1v60, leakage state A1=0 A2=0 B1=0 CLK=1: xdut.x solved at 1.439 V, not within 0.16 V of 1.6 V}

test check-states-y-past {Y 0.161 V from its level fails} -body {
    outcome {ks::check_states [solved 1.6 0.161] $one_state $table $slow}
} -result {dom_ao21_1_fast at ss_100C_1v60, leakage state A1=0 A2=0 B1=0 CLK=1: y solved at 0.161 V, not within 0.16 V of 0 V}

test check-states-below-rail {a node 5.1 mV below ground fails} -body {
    outcome {ks::check_states [solved 1.6 0.0 {xdut.nf -0.0051}] $one_state $table $slow}
} -result {dom_ao21_1_fast at ss_100C_1v60, leakage state A1=0 A2=0 B1=0 CLK=1: xdut.nf solved at -0.0051 V, more than 0.005 V outside the rails}

test check-states-above-rail {a node 5.1 mV above VDD fails} -body {
    outcome {ks::check_states [solved 1.6 0.0 {xdut.n1 1.6051}] $one_state $table $slow}
} -result {dom_ao21_1_fast at ss_100C_1v60, leakage state A1=0 A2=0 B1=0 CLK=1: xdut.n1 solved at 1.6051 V, more than 0.005 V outside the rails}

test check-states-no-block {a state without node voltages fails} -body {
    outcome {ks::check_states [dict create nodes {}] $one_state $table $slow}
} -result {dom_ao21_1_fast at ss_100C_1v60, leakage state A1=0 A2=0 B1=0 CLK=1: no node voltages in the ngspice output}

test check-states-no-x {a state without X fails} -body {
    outcome {ks::check_states [dict create nodes {0 {y 0.0 vpwr 1.6}}] $one_state $table $slow}
} -result {dom_ao21_1_fast at ss_100C_1v60, leakage state A1=0 A2=0 B1=0 CLK=1: no voltage for xdut.x}

proc node_log {body} {
    set path [file join [temporaryDirectory] nodes.txt]
    ks::write_text $path "KS start\n$body\nKS leak 0 1e-12\nKS end"
    set result [outcome {ks::read_log $path}]
    file delete $path
    return $result
}

test read-nodes-garbled {a node line that is not NAME = VALUE fails} -body {
    node_log "KS nodes 0\nxdut.x 1.6\nKS nodes end"
} -match glob -result {*node line 'xdut.x 1.6' of state 0 is garbled}

test read-nodes-not-number {a node value that is not a number fails} -body {
    node_log "KS nodes 0\nxdut.x = 1.6O\nKS nodes end"
} -match glob -result {*voltage of xdut.x in state 0 is '1.6O', not a number}

test read-nodes-no-end {a node block without its end fails} -body {
    node_log "KS nodes 0\nxdut.x = 1.6"
} -match glob -result {*node block 0 has no end}

test read-nodes-stray-end {an end with no block open fails} -body {
    node_log "xdut.x = 1.6\nKS nodes end"
} -match glob -result {*'KS nodes end' with no block open}

test domino-dynamic-node {the dynamic node is the precharge device's drain, and a cell without one fails} -body {
    list [ks::dynamic_node $table] [outcome {ks::dynamic_node [dict replace $table devices [dict create MN {role pulldown d X g A s VGND}]]}]
} -result {X {domino cell dom_ao21_1_fast: no precharge device}}

test domino-deck-pwl-rising {every PWL source of a domino deck has strictly increasing times} -body {
    set bad {}
    set count 0
    foreach line [write_domino_deck {slews {0.01 1.5} loads {0.0005 0.12}}] {
        if {![regexp {\[pwl\] = \[ (.*) \]$} $line -> points]} continue
        incr count
        set times [lmap {time value} $points {set time}]
        foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
            if {$later <= $earlier} {
                lappend bad $line
                break
            }
        }
    }
    list [expr {$count > 0}] $bad
} -cleanup {
    file delete $deck_path
} -result {1 {}}

# ngspice output of a domino run at one point (tt, 0.08 ns, 4 fF)

test domino-log-garbled {a domino arc record with a garbled delay fails} -body {
    outcome {ks::read_log [file join $cases domino_garbled.txt]}
} -result {ngspice output: delay of arc point base 2 1 0 0 is '7.58O95E-11', not a number}

test domino-log-absent {a domino log without the record of one clock case fails the tables} -body {
    set records [ks::read_log [file join $cases domino_missing.txt]]
    outcome {ks::reduce $records $plan $typical base $point}
} -result {ngspice output: no record for arc point base 3 7 0 0}

test domino-log-none {a missing domino log fails} -body {
    outcome {ks::read_log [file join $cases domino_none.txt]}
} -match glob -result {*domino_none.txt: no such file}

proc rounded {table} {
    lmap row $table {lmap value $row {format %.4g $value}}
}

test domino-reduce-run {the tables of a real run take the slowest case per edge, and a data input has only rising tables and capacitance} -body {
    set result [ks::reduce [ks::read_log [file join $cases domino_run.txt]] $plan $typical base $point]
    set found {}
    foreach arc [dict get $result arcs] {
        set tables [dict get $arc tables]
        lappend found [dict get $arc from] [lsort [dict keys $tables]] [rounded [dict get $tables cell_rise]]
        if {[dict exists $tables cell_fall]} {
            lappend found [rounded [dict get $tables cell_fall]]
        }
    }
    lappend found [dict keys [dict get $result pins A1]] [dict keys [dict get $result pins CLK]] [llength [dict get $result leakage]]
} -result {A1 {cell_rise rise_power rise_transition} 0.0822 A2 {cell_rise rise_power rise_transition} 0.08095 B1 {cell_rise rise_power rise_transition} 0.07581 CLK {cell_fall cell_rise fall_power fall_transition rise_power rise_transition} 0.07969 0.2395 rise {rise fall} 16}

# Records of every case at one point: delay, slew and energy take the given value by
# arc index and case index, or 0.1 ns
proc synthetic {values} {
    set records [dict create arc {} leak {}]
    for {set state 0} {$state < 16} {incr state} {
        dict set records leak $state 1e-10
    }
    set arc_index 0
    foreach arc [dict get $::plan arcs] {
        for {set c 0} {$c < [llength [dict get $arc cases]]} {incr c} {
            set value 0.1
            if {[dict exists $values "$arc_index $c"]} {
                set value [dict get $values "$arc_index $c"]
            }
            dict set records arc [list base $arc_index $c 0 0] [dict create window 1e-9 \
                delay [expr {$value * 1e-9}] at_low 0.0 at_high [expr {$value * 1e-9}] \
                supply_charge [expr {-$value * 1e-12}] input_charge [expr {$value * 1e-15}]]
        }
        incr arc_index
    }
    return $records
}

proc picked {values from name} {
    set result [ks::reduce [synthetic $values] $::plan {name test vdd 1.0} base $::point]
    set arc [lsearch -inline -index 1 [dict get $result arcs] $from]
    format %.4g [lindex [dict get $arc tables $name] 0 0]
}

test domino-slowest-side-first {B1 takes its slowest side state when that comes first} -body {
    list [picked {{2 0} 0.3 {2 1} 0.1 {2 2} 0.2} B1 cell_rise] [picked {{2 0} 0.3 {2 1} 0.1 {2 2} 0.2} B1 rise_transition]
} -result {0.3 0.3}

test domino-slowest-side-last {B1 takes its slowest side state when that comes last} -body {
    list [picked {{2 0} 0.1 {2 1} 0.2 {2 2} 0.3} B1 cell_rise] [picked {{2 0} 0.1 {2 1} 0.2 {2 2} 0.3} B1 rise_transition]
} -result {0.3 0.3}

test domino-clock-edges-apart {CLK's rise and fall each take their own slowest case, in either order} -body {
    set early {{3 0} 0.15 {3 1} 0.7 {3 9} 0.5}
    set late {{3 8} 0.15 {3 9} 0.7 {3 1} 0.5}
    list [picked $early CLK cell_rise] [picked $early CLK cell_fall] [picked $late CLK cell_rise] [picked $late CLK cell_fall]
} -result {0.15 0.7 0.15 0.7}

# hand-written deck

proc ngspice_output {work} {
    catch {exec -ignorestderr sh -c "cd '$work' && ngspice -b deck.sp > out.txt 2>&1"}
    return [ks::read_text [file join $work out.txt] "ngspice output"]
}

proc hand_number {text name} {
    if {![regexp -line "^HAND $name (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "hand-written deck: no number for $name"
    }
    return $value
}

# Both decks run the schematic with the same models and differ by time step and method,
# which moves a delay by about 0.1% here. We allow 2%, where a doubled delay or the other
# clock edge (80 ps against 220 ps) is far outside.
test domino-hand-deck {CLK's rise and fall delays and one bistable leakage state match a hand-written deck, and the swapped edges do not} -body {
    if {[dict get $typical vdd] != 1.8} {
        error "the hand-written bench runs at 1.8 V, not [dict get $typical vdd] V"
    }
    set options [ks::read_spice_options [file join $root signoff keeperslice.toml]]
    set netlist [file join $root schematics dom_ao21_1_fast.spice]

    # our deck
    set work [file join [temporaryDirectory] domino_ours]
    file delete -force $work
    file mkdir $work
    ks::write_spiceinit $work
    ks::write_deck [file join $work deck.sp] dom_ao21_1_fast $table $typical $plan $netlist $::env(PDK_ROOT) \
        [list base $point] $options
    ngspice_output $work
    set records [ks::read_log [file join $work out.txt]]
    file delete -force $work
    set ours [dict create]
    foreach edge {rise fall} {
        set key [list base 3 [case_index $plan CLK {A1 1 A2 1 B1 0} $edge] 0 0]
        dict set ours $edge [expr {[dict get [ks::record $records $key] delay] * 1e12}]
    }
    set state [lsearch -exact [dict get $plan states] {A1 1 A2 0 B1 0 CLK 1}]
    set leakage [dict get $records leak $state]

    # hand-written deck
    set work [file join [temporaryDirectory] domino_hand]
    file delete -force $work
    file mkdir $work
    ks::write_spiceinit $work
    ks::write_text [file join $work deck.sp] [join [list "* dom_ao21_1_fast by hand" \
        {*}[ks::model_lines $::env(PDK_ROOT) tt] ".temp 25" ".include $netlist" \
        ".include [file join $cases hand_dom_ao21_1_fast_bench.spice]" ".end"] \n]
    set text [ngspice_output $work]
    file delete -force $work
    set hand [dict create]
    foreach edge {rise fall} {
        dict set hand $edge [expr {[hand_number $text "arc $edge"] * 1e12}]
    }
    set hand_leakage [expr {-[hand_number $text leak]}]

    set misses {}
    foreach {edge other} {rise fall fall rise} {
        set value [dict get $ours $edge]
        if {abs($value - [dict get $hand $edge]) > 0.02 * [dict get $hand $edge]} {
            lappend misses "CLK $edge: ours [format %.2f $value] ps, hand-written [format %.2f [dict get $hand $edge]] ps"
        }
        if {abs($value - [dict get $hand $other]) <= 0.02 * [dict get $hand $other]} {
            lappend misses "CLK $edge: ours [format %.2f $value] ps also matches the hand-written $other edge"
        }
    }
    if {abs($leakage - $hand_leakage) > 0.02 * $hand_leakage} {
        lappend misses "leakage A1&!A2&!B1&CLK: ours [format %.4g $leakage] A, hand-written [format %.4g $hand_leakage] A"
    }
    set misses
} -cleanup {
    file delete -force [file join [temporaryDirectory] domino_ours] [file join [temporaryDirectory] domino_hand]
} -result {}

# Liberty and Verilog

proc domino_result {} {
    set result [ks::reduce [ks::read_log [file join $::cases domino_run.txt]] $::plan $::typical base $::point]
    dict set result plan $::plan
    return $result
}

test domino-lib-cell {the Liberty cell has CLK as a clock, rise capacitance alone on data pins, the bare function and 16 leakage states} -body {
    set lines [ks::lib_cell $template $table [domino_result] 0.08]
    set text [join $lines \n]
    regexp {pin \("A1"\) \{(.*?)\}} $text -> a1
    regexp {pin \("CLK"\) \{(.*?)\}} $text -> clk
    list [regexp -all {leakage_power \(\)} $text] [regexp -all {when : "[!]?A1&[!]?A2&[!]?B1&[!]?CLK";} $text] \
        [lsearch -inline -glob $lines {*function :*}] [regexp -all {capacitance} $a1] [regexp {fall_capacitance} $a1] \
        [regexp {clock : true;} $clk] [regexp {clock : true;} $a1] [regexp -all {cell_fall} $text]
} -result {16 16 {            function : "((A1&A2)|B1)&CLK";} 2 0 1 0 1}

test domino-lib-mean-leakage {cell_leakage_power is the mean of the sixteen states} -body {
    set result [domino_result]
    set lines [ks::lib_cell $template $table $result 0.08]
    regexp {cell_leakage_power : (\S+);} [join $lines \n] -> mean
    set values [lmap entry [dict get $result leakage] {lindex $entry 1}]
    expr {abs($mean - [tcl::mathop::+ {*}$values] / 16.0) < 1e-6 * $mean}
} -result 1

test domino-lib-no-capacitance {an input without a capacitance fails} -body {
    set result [domino_result]
    dict unset result pins B1
    outcome {ks::lib_cell $template $table $result 0.08}
} -result {dom_ao21_1_fast: no capacitance for pin B1}

test domino-verilog {the Verilog model spells the function with spaces and repeats a data input's rise delay as its fall} -body {
    set library [file join [temporaryDirectory] domino.lib]
    set out [file join [temporaryDirectory] domino.v]
    ks::write_text $library [join [list "library (\"domino\") \{" {*}[ks::lib_cell $template $table [domino_result] 0.08] "\}"] \n]
    ks::write_verilog $root $library dom_ao21_1_fast $out
    lsearch -all -inline -regexp [split [ks::read_text $out model] \n] {assign|=>}
} -cleanup {
    file delete $library $out
} -result {{    assign Y = ((A1 & A2) | B1) & CLK;} {        (A1 => Y) = (0.0822, 0.0822);} {        (A2 => Y) = (0.0809, 0.0809);} {        (B1 => Y) = (0.0758, 0.0758);} {        (CLK => Y) = (0.0797, 0.2395);}}

proc timing_group {tables} {
    set children {}
    foreach name $tables {
        lappend children [list $name timing {index_1 0.08 index_2 0.004 values 0.1} {}]
    }
    list timing {} {related_pin A1} $children
}

test domino-verilog-fall-only {a timing group with a fall table but no rise table fails} -body {
    outcome {ks::specify_delays [timing_group cell_fall] dom_test A1 Y 0.08 0.004}
} -result {Liberty: dom_test A1 to Y has no cell_rise table}

test domino-verilog-two-tables {a timing group with two rise tables fails} -body {
    outcome {ks::specify_delays [timing_group {cell_rise cell_rise}] dom_test A1 Y 0.08 0.004}
} -result {Liberty: dom_test A1 to Y has 2 cell_rise tables}

# One state of the extracted-form case netlist at ss, solved by ngspice with the nodesets
# that the including deck gives
proc solve_case {x y {pull 0}} {
    set vdd 1.6
    set work [file join [temporaryDirectory] opcheck]
    file delete -force $work
    file mkdir $work
    ks::write_spiceinit $work
    ks::write_text [file join $work deck.sp] [join [list "* one leakage state" \
        {*}[ks::model_lines $::env(PDK_ROOT) ss] ".temp 100" ".option gmin=1e-15" \
        ".include [file join $::cases extracted_dom_ao21_1_fast.spice]" \
        ".param vdd=$vdd ks_x=$x ks_y=$y level_a1=0 level_a2=0 level_b1=0 level_clk=$vdd pull=$pull" \
        ".include [file join $::cases opcheck_dom_ao21.sp]" ".end"] \n]
    ngspice_output $work
    set records [ks::read_log [file join $work out.txt]]
    file delete -force $work
    return $records
}

test check-states-case-deck {the case deck solved from the precharged levels passes the check} -body {
    ks::check_states [solve_case 1.6 0] $one_state $table $slow
} -result 1

test check-states-case-deck-wrong-branch {the same deck with nodesets at X low and Y high solves on the discharged branch, which the check refuses} -body {
    outcome {ks::check_states [solve_case 0 1.6] $one_state $table $slow}
} -match glob -result {dom_ao21_1_fast at ss_100C_1v60, leakage state A1=0 A2=0 B1=0 CLK=1: xdut.x solved at * V, not within 0.16 V of 1.6 V}

test check-states-case-deck-outside-rails {Y pulled below ground by a current source fails on the rail margin} -body {
    outcome {ks::check_states [solve_case 1.6 0 10u] $one_state $table $slow}
} -match glob -result {dom_ao21_1_fast at ss_100C_1v60, leakage state A1=0 A2=0 B1=0 CLK=1: y solved at -* V, more than 0.005 V outside the rails}

finish
