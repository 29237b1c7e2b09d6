source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root gen diffusion.tcl]
foreach part {corners plan deck measure} {
    source [file join $root char $part.tcl]
}
foreach part {netlist bench score prune} {
    source [file join $root assign $part.tcl]
}
set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
set typical [dict get $corners tt_025C_1v80]

proc item {code delay leakage} {
    return [dict create code $code delay $delay leakage $leakage]
}

# pruning

test dominates-orders {a pair better in both figures dominates, and not the other way round} -body {
    list [ks::dominates {10 5} {12 6}] [ks::dominates {12 6} {10 5}]
} -result {1 0}

test dominates-equal {equal pairs do not drop each other} -body {
    ks::dominates {10 5} {10 5}
} -result 0

test dominates-trade {a faster but leakier pair does not dominate, in either order} -body {
    list [ks::dominates {10 6} {12 5}] [ks::dominates {12 5} {10 6}]
} -result {0 0}

test dominates-tie-delay {at equal delay the less leaky pair dominates, and not the other way round} -body {
    list [ks::dominates {10 4} {10 5}] [ks::dominates {10 5} {10 4}]
} -result {1 0}

test dominates-tie-leakage {at equal leakage the faster pair dominates, and not the other way round} -body {
    list [ks::dominates {9 5} {10 5}] [ks::dominates {10 5} {9 5}]
} -result {1 0}

test dominates-garbled {a garbled delay fails} -body {
    outcome {ks::dominates {10 5} {1x2 6}}
} -match glob -result {*delay of {1x2 6} is '1x2', not a number*}

test dominates-missing {a missing leakage fails} -body {
    outcome {ks::dominates {10 {}} {12 6}}
} -match glob -result {*leakage of {10 {}} is missing*}

test dominates-none {a delay of none is no figure to prune on} -body {
    outcome {ks::dominates {10 5} {none 6}}
} -match glob -result {*delay of {none 6} is 'none', not a number*}

test prune-forward {the dominated variant goes, the trade-offs stay} -body {
    lmap item [ks::prune [list [item a 10 5] [item b 12 3] [item c 13 6]]] {dict get $item code}
} -result {a b}

test prune-reverse {the same pairs given in reverse order keep the same variants} -body {
    lmap item [ks::prune [list [item c 13 6] [item b 12 3] [item a 10 5]]] {dict get $item code}
} -result {b a}

test prune-tie-delay {at equal delay the less leaky variant drops the other, in either order} -body {
    list [lmap item [ks::prune [list [item a 10 4] [item b 10 5]]] {dict get $item code}] \
        [lmap item [ks::prune [list [item b 10 5] [item a 10 4]]] {dict get $item code}]
} -result {a a}

test prune-tie-leakage {at equal leakage the faster variant drops the other, in either order} -body {
    list [lmap item [ks::prune [list [item a 9 5] [item b 10 5]]] {dict get $item code}] \
        [lmap item [ks::prune [list [item b 10 5] [item a 9 5]]] {dict get $item code}]
} -result {a a}

test prune-garbled-first {a garbled delay in the first variant fails} -body {
    outcome {ks::prune [list [item a 1x2 5] [item b 12 6]]}
} -match glob -result {*delay of variant a is '1x2', not a number*}

test prune-garbled-last {a garbled delay in the last variant fails} -body {
    outcome {ks::prune [list [item a 10 5] [item b 1x2 6]]}
} -match glob -result {*delay of variant b is '1x2', not a number*}

test prune-missing-first {an empty leakage in the first variant fails} -body {
    outcome {ks::prune [list [item a 10 {}] [item b 12 6]]}
} -match glob -result {*leakage of variant a is missing*}

test prune-missing-last {a variant with no leakage key fails, last in the list} -body {
    outcome {ks::prune [list [item a 10 5] [dict create code b delay 12]]}
} -match glob -result {*variant b has no leakage*}

test survivors-margin-first {an hvt keeper that dominates on both figures but breaks keeper hold cannot drop the standard keeper} -body {
    set standard [dict merge [item standard 10 5] {failures {}}]
    set hvt [dict merge [item hvt 9 4] {failures {{keeper hold 93.0% under 95%}}}]
    list [lmap item [ks::part_survivors [list $standard $hvt]] {dict get $item code}] \
        [lmap item [ks::part_survivors [list $hvt $standard]] {dict get $item code}]
} -result {standard standard}

test combine-adds {combinations add delays and leakages} -body {
    set dynamic [list [dict create code LL assignment {} delay 40.0 leakage 2.0]]
    set inverter [list [dict create code SH assignment {} delay 60.0 leakage 3.0]]
    set combination [lindex [ks::combine $dynamic $inverter] 0]
    list [dict get $combination code] [dict get $combination delay] [dict get $combination leakage]
} -result {LL/SH 100.0 5.0}

test combine-garbled {a garbled leakage in a dynamic-stage variant fails} -body {
    set dynamic [list [dict create code LL assignment {} delay 40.0 leakage 2.O]]
    set inverter [list [dict create code SH assignment {} delay 60.0 leakage 3.0]]
    outcome {ks::combine $dynamic $inverter}
} -match glob -result {*leakage of variant LL is '2.O', not a number*}

test combine-missing {an inverter variant with no delay fails} -body {
    set dynamic [list [dict create code LL assignment {} delay 40.0 leakage 2.0]]
    set inverter [list [dict create code SH assignment {} leakage 3.0]]
    outcome {ks::combine $dynamic $inverter}
} -match glob -result {*variant SH has no delay*}

# critical arc

test critical-forward {the worst evaluate arc is picked when it comes first} -body {
    ks::critical_arc {{CLK_A_B evaluate 90} {A_B evaluate 80} {B_A evaluate 85}}
} -result {CLK_A_B 90}

test critical-reverse {the worst evaluate arc is picked when it comes last} -body {
    ks::critical_arc {{A_B evaluate 80} {B_A evaluate 85} {CLK_A_B evaluate 90}}
} -result {CLK_A_B 90}

test critical-precharge {a precharge arc larger than every evaluate arc is not picked} -body {
    ks::critical_arc {{A_B evaluate 80} {CLK_fall precharge 350} {B_A evaluate 85}}
} -result {B_A 85}

test critical-none {an evaluate arc that never switches is the worst} -body {
    ks::critical_arc {{A_B evaluate 80} {B_A evaluate none}}
} -result {B_A none}

test critical-none-first {an evaluate arc that never switches is the worst when it comes first} -body {
    ks::critical_arc {{A_B evaluate none} {B_A evaluate 80}}
} -result {A_B none}

test critical-digits {delays are compared as numbers, not as text, in either order} -body {
    list [ks::critical_arc {{A_B evaluate 95} {B_A evaluate 105}}] \
        [ks::critical_arc {{B_A evaluate 105} {A_B evaluate 95}}]
} -result {{B_A 105} {B_A 105}}

test critical-garbled-last {a garbled delay after a good one fails} -body {
    outcome {ks::critical_arc {{A_B evaluate 80} {B_A evaluate 8O}}}
} -match glob -result {*delay of arc B_A is '8O', not a number*}

test critical-garbled-first {a garbled delay before a good one fails} -body {
    outcome {ks::critical_arc {{B_A evaluate 8O} {A_B evaluate 80}}}
} -match glob -result {*delay of arc B_A is '8O', not a number*}

test critical-garbled-after-none {a garbled delay fails even after an arc that never switches} -body {
    outcome {ks::critical_arc {{A_B evaluate none} {B_A evaluate 8O}}}
} -match glob -result {*delay of arc B_A is '8O', not a number*}

test critical-missing-last {an empty delay after a good one fails} -body {
    outcome {ks::critical_arc {{A_B evaluate 80} {B_A evaluate {}}}}
} -match glob -result {*delay of arc B_A is missing*}

test critical-missing-first {an arc with no delay before a good one fails} -body {
    outcome {ks::critical_arc {{B_A evaluate} {A_B evaluate 80}}}
} -match glob -result {*delay of arc B_A is missing*}

test critical-empty {only a precharge arc leaves nothing to pick} -body {
    outcome {ks::critical_arc {{CLK_fall precharge 350}}}
} -match glob -result {*no evaluate arc*}

# penalty

test penalty-inside {a variant just inside the 20% penalty is kept} -body {
    ks::within_penalty 119.99 100.0 20
} -result 1

test penalty-past {a variant just past the 20% penalty is rejected} -body {
    ks::within_penalty 120.01 100.0 20
} -result 0

test penalty-none {a variant whose arc never switches is rejected} -body {
    ks::within_penalty none 100.0 20
} -result 0

test penalty-garbled {a garbled delay fails} -body {
    outcome {ks::within_penalty 1x2 100.0 20}
} -match glob -result {*delay is '1x2', not a number*}

test penalty-missing {a missing delay fails} -body {
    outcome {ks::within_penalty {} 100.0 20}
} -match glob -result {*delay is missing*}

test penalty-reference-garbled {a garbled reference fails, even for an arc that never switches} -body {
    outcome {ks::within_penalty none 1OO 20}
} -match glob -result {*reference delay is '1OO', not a number*}

# worst of a list

test worst-orders {the greatest value is picked as a number, in either order} -body {
    list [ks::worst_or_none {95 105}] [ks::worst_or_none {105 95}]
} -result {105 105}

test worst-none {a value with no crossing is the worst} -body {
    list [ks::worst_or_none {80 none}] [ks::worst_or_none {none 80}]
} -result {none none}

test worst-garbled-last {a garbled value after a good one fails} -body {
    outcome {ks::worst_or_none {80 8O}}
} -match glob -result {*'8O', not a number*}

test worst-garbled-first {a garbled value before a good one fails} -body {
    outcome {ks::worst_or_none {8O 80}}
} -match glob -result {*'8O', not a number*}

test worst-garbled-after-none {a garbled value fails even after a value with no crossing} -body {
    outcome {ks::worst_or_none {none 8O}}
} -match glob -result {*'8O', not a number*}

test worst-missing-last {an empty value after a good one fails} -body {
    outcome {ks::worst_or_none {80 {}}}
} -match glob -result {*value is missing*}

test worst-missing-first {an empty value before a good one fails} -body {
    outcome {ks::worst_or_none {{} 80}}
} -match glob -result {*value is missing*}

test worst-empty {an empty list leaves nothing to pick} -body {
    outcome {ks::worst_or_none {}}
} -match glob -result {*no value to pick*}

# ngspice output

test assign-log-missing {a missing ngspice output fails} -body {
    outcome {ks::read_assign_log [file join $cases assign_none.txt]}
} -match glob -result {*no such file*}

test assign-log-garbled {a garbled number fails} -body {
    set records [ks::read_assign_log [file join $cases assign_garbled.txt]]
    outcome {ks::arc_delays $records 0}
} -match glob -result {*is '5.3e-1O', not a number*}

test assign-log-truncated {an output cut off before its end record fails} -body {
    outcome {ks::read_assign_log [file join $cases assign_truncated.txt]}
} -match glob -result {*did not finish*}

test assign-log-no-crossing {an arc with no crossing reads as none, which no penalty or margin passes} -body {
    set records [ks::read_assign_log [file join $cases assign_no_crossing.txt]]
    dict get [ks::arc_delays $records 0] A_B
} -result {41.0 none}

test leakage-means-exact {mean leakage per clock phase and over every state, with unequal counts, and the discharged state, from currents in A at 2 V} -body {
    set records [dict create leak {
        {0 ll 0 1e-12 0.5e-12} {0 lh 0 2e-12 0.5e-12} {0 hl 0 6e-12 2e-12}
        {1 ll 0 10e-12 3e-12} {1 hh 0 20e-12 5e-12} {1 ll 1 1e-9 1e-9}}]
    dict map {key pair} [ks::leakage_means $records 0 2.0] {
        lmap value $pair {format %.6g $value}
    }
} -result {discharged {40 10} phase0 {6 2} phase1 {30 8} mean {15.6 4.4}}

test leakage-means-no-discharged {without the state of every data input high and CLK high there is no discharged figure} -body {
    set records [dict create leak {{0 hh 0 1e-12 0.5e-12} {1 hl 0 10e-12 3e-12}}]
    dict exists [ks::leakage_means $records 0 2.0] discharged
} -result 0

# leakage against a second simulation

# Leakage of one state and clock phase of a cell, from a deck of its own with one operating point
proc operating_point {table state phase} {
    set vdd [dict get $::typical vdd]
    set work [file join [temporaryDirectory] leak_[string map {" " _} $state]_$phase]
    file delete -force $work
    file mkdir $work
    ks::write_spiceinit $work
    set supplies [dict create]
    foreach device [dict get $table parts dynamic] {
        dict set supplies $device VPWR_D
    }
    foreach device [dict get $table parts inverter] {
        dict set supplies $device VPWR_I
    }
    set lines [list "* one state" {*}[ks::model_lines $::env(PDK_ROOT) tt] ".temp 25" \
        ".option [ks::read_spice_options [file join $::root signoff keeperslice.toml]]" \
        [ks::variant_subckt $::template $table cell {A B CLK Y VGND VPWR_D VPWR_I} $supplies] \
        "xdut a b clk y 0 vd vi cell" "v_d vd 0 $vdd" "v_i vi 0 $vdd" ".nodeset v(xdut.x)=$vdd v(y)=0"]
    foreach {pin value} [concat $state [list CLK $phase]] {
        lappend lines "v_[string tolower $pin] [string tolower $pin] 0 [expr {$value * $vdd}]"
    }
    lappend lines ".control" "option abstol=1e-15" "op" "let total = -i(v_d) - i(v_i)" "echo LEAK \$&total" "quit" ".endc" ".end"
    set handle [open [file join $work deck.sp] w]
    puts $handle [join $lines \n]
    close $handle
    catch {exec -ignorestderr sh -c "cd '$work' && ngspice -b deck.sp > out.txt 2>&1"}
    set handle [open [file join $work out.txt] r]
    set text [read $handle]
    close $handle
    file delete -force $work
    if {![regexp -line {^LEAK (\S+)$} $text -> current]} {
        error "no leakage from the operating point of $state, CLK $phase"
    }
    return [expr {$current * $vdd * 1e12}]
}

test leakage-second-simulation {the assigner's mean leakage of dom_and2_1_fast per clock phase matches one operating point per state, averaged apart} -body {
    set table [ks::read_table [file join $root cells dom_and2_1_fast.tcl] $template]
    set work [file join [temporaryDirectory] assign_leak]
    file delete -force $work
    file mkdir $work
    ks::write_spiceinit $work
    set params [ks::load_dict [file join $root assign params.tcl] settings]
    ks::assign_deck [file join $work deck.sp] $template [list $table] $typical $::env(PDK_ROOT) \
        [ks::read_spice_options [file join $root signoff keeperslice.toml]] $params {leak}
    catch {exec -ignorestderr sh -c "cd '$work' && ngspice -b deck.sp > out.txt 2>&1"}
    set means [ks::leakage_means [ks::read_assign_log [file join $work out.txt]] 0 [dict get $typical vdd]]
    file delete -force $work

    set misses {}
    foreach phase {0 1} {
        set sum 0.0
        foreach state [ks::vectors {A B}] {
            set sum [expr {$sum + [operating_point $table $state $phase]}]
        }
        set second [expr {$sum / 4.0}]
        set first [tcl::mathop::+ {*}[dict get $means phase$phase]]
        if {abs($first - $second) > 0.01 * $second} {
            lappend misses "CLK $phase: assigner [format %.4g $first] pW, operating points [format %.4g $second] pW"
        }
    }
    set misses
} -result {}

# the assigner's figures against a hand-written deck

# Output of ngspice on the deck.sp of a folder
proc ngspice_output {work} {
    catch {exec -ignorestderr sh -c "cd '$work' && ngspice -b deck.sp > out.txt 2>&1"}
    return [ks::read_text [file join $work out.txt] "ngspice output"]
}

# Both decks run the same models, so they differ only by solver tolerance and time
# step, and agree to about 0.05%. We allow 1%: dropping the source and drain areas
# alone moves the delay 9% and the leakage 1.4%.
test hand-deck-second-simulation {the assigner's worst arc and mean leakage of dom_and2_1_mixed match a hand-written deck} -body {
    set vdd [dict get $typical vdd]
    if {$vdd != 1.8} {
        error "the hand-written bench runs at 1.8 V, not $vdd V"
    }
    set options [ks::read_spice_options [file join $root signoff keeperslice.toml]]
    set params [ks::load_dict [file join $root assign params.tcl] settings]
    if {[dict get $params load_ff] != 5 || [dict get $params slew_ns] != 0.1} {
        error "the hand-written bench has a 5 fF load and 0.1 ns slews"
    }

    # assigner
    set table [ks::read_table [file join $root cells dom_and2_1_mixed.tcl] $template]
    set work [file join [temporaryDirectory] assign_hand]
    file delete -force $work
    file mkdir $work
    ks::write_spiceinit $work
    ks::assign_deck [file join $work deck.sp] $template [list $table] $typical $::env(PDK_ROOT) \
        $options $params {arcs leak}
    ngspice_output $work
    set records [ks::read_assign_log [file join $work out.txt]]
    file delete -force $work
    set arcs {}
    dict for {name pair} [ks::arc_delays $records 0] {
        lappend arcs [list $name evaluate [expr {[lindex $pair 0] + [lindex $pair 1]}]]
    }
    lassign [ks::critical_arc $arcs] arc delay
    set leakage [tcl::mathop::+ {*}[dict get [ks::leakage_means $records 0 $vdd] mean]]

    # hand-written deck
    set work [file join [temporaryDirectory] hand_deck]
    file delete -force $work
    file mkdir $work
    ks::write_spiceinit $work
    ks::write_text [file join $work deck.sp] [join [list "* dom_and2_1_mixed by hand" \
        {*}[ks::model_lines $::env(PDK_ROOT) tt] ".temp 25" ".option $options" \
        ".include [file join $cases hand_dom_and2_1_mixed.spice]" \
        ".include [file join $cases hand_dom_and2_1_mixed_bench.spice]" ".end"] \n]
    set text [ngspice_output $work]
    file delete -force $work
    if {![regexp -line {^HAND leak (.*)$} $text -> currents] || [llength $currents] != 8} {
        error "hand-written deck: no leakage for eight states"
    }
    set sum 0.0
    foreach current $currents {
        set sum [expr {$sum - [ks::figure $current "hand-written deck leakage"]}]
    }
    set hand_leakage [expr {$sum / 8 * $vdd * 1e12}]
    set hand_arcs {}
    foreach {line name value} [regexp -all -inline -line {^HAND arc (\S+) (.*)$} $text] {
        lappend hand_arcs [list $name [expr {[ks::figure $value "hand-written deck arc $name"] * 1e12}]]
    }
    if {[llength $hand_arcs] != 3} {
        error "hand-written deck: [llength $hand_arcs] arcs, not 3"
    }
    lassign [lindex [lsort -real -decreasing -index 1 $hand_arcs] 0] hand_arc hand_delay

    set misses {}
    if {$arc ne $hand_arc} {
        lappend misses "worst arc: assigner $arc, hand-written deck $hand_arc"
    }
    if {abs($delay - $hand_delay) > 0.01 * $hand_delay} {
        lappend misses "worst delay: assigner [format %.2f $delay] ps, hand-written deck [format %.2f $hand_delay] ps"
    }
    if {abs($leakage - $hand_leakage) > 0.01 * $hand_leakage} {
        lappend misses "mean leakage: assigner [format %.4g $leakage] pW, hand-written deck [format %.4g $hand_leakage] pW"
    }
    set misses
} -result {}

# the assigner's choice against the committed tables

foreach cell {dom_and2_1 dom_or2_1 dom_ao21_1} {
    test assign-choice-$cell "the assigner's choice for $cell equals the committed mixed table" -body {
        set built [file join $root build assign ${cell}_mixed.tcl]
        set committed [file join $root cells ${cell}_mixed.tcl]
        foreach path [list $built $committed] {
            if {![file isfile $path]} {
                error "$path: no such file"
            }
        }
        set handle [open $built r]
        set new [read $handle]
        close $handle
        set handle [open $committed r]
        set old [read $handle]
        close $handle
        expr {$new eq $old ? "equal" : "differs"}
    } -result equal
}

finish
