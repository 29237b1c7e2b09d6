source [file join [file dirname [file normalize [info script]]] common.tcl]
set argv0 {}
source [file join $root assign static.tcl]
set xor2 [ks::read_table [file join $root cells xor2_1.tcl] $template]
set params [ks::load_dict [file join $root assign params.tcl] "assigner settings"]

# a table variant written where the reader can find it under the cell's own name
proc variant_table {from to} {
    set folder [file join $::root build test static]
    file mkdir $folder
    set path [file join $folder xor2_1.tcl]
    set text [string map [list $from $to] [ks::read_text [file join $::root cells xor2_1.tcl] table]]
    ks::write_text $path $text
    return $path
}

proc cell {code delay leakage {changed 0}} {
    return [dict create code $code delay $delay leakage $leakage changed $changed]
}

# arcs and states

test static-arcs {B rises and falls in both states of A, each with the output edge it causes} -body {
    lmap arc [ks::static_arcs $xor2] {list [dict get $arc name] [dict get $arc output_edge]}
} -result {{B_rise rise} {B_rise_A fall} {B_fall fall} {B_fall_A rise}}

test static-sleep-states {sleep holds B high with A either way} -body {
    ks::sleep_states $xor2
} -result {{A 0 B 1} {A 1 B 1}}

test static-levels {the solved levels checked in A=0, B=1 are the inverter outputs and Y} -body {
    ks::checked_levels $xor2 {A 0 B 1}
} -result {AN 1 BN 0 Y 1}

# the critical arc is the worst rising one

test static-rising-only {the largest arc is a falling one, and the worst rising arc is picked} -body {
    ks::edge_worst [dict create arcs {B_rise 150.0 B_rise_A 140.0 B_fall 120.0 B_fall_A 300.0}] rise
} -result 150.0

test static-rising-reverse {the same rising arcs in the other order give the same worst} -body {
    ks::edge_worst [dict create arcs {B_rise_A 150.0 B_rise 140.0 B_fall_A 300.0 B_fall 120.0}] rise
} -result 150.0

test static-rising-none {a rising arc that never switched is the worst} -body {
    ks::edge_worst [dict create arcs {B_rise 150.0 B_rise_A none B_fall 120.0}] rise
} -result none

test static-rising-missing {figures with no rising arc fail} -body {
    outcome {ks::edge_worst [dict create arcs {B_fall 120.0}] rise}
} -result {no rise arc to pick the worst from}

# the choice

test static-pick-penalty {a cell just past the penalty is not picked however little it leaks} -body {
    dict get [ks::static_pick [list [cell a 120.001 1.0] [cell b 119.999 2.0]] 100.0 $params] code
} -result b

test static-pick-least {the least leaky cell within the penalty wins, in either order} -body {
    list [dict get [ks::static_pick [list [cell a 110 3.0] [cell b 115 2.0]] 100.0 $params] code] \
        [dict get [ks::static_pick [list [cell b 115 2.0] [cell a 110 3.0]] 100.0 $params] code]
} -result {b b}

test static-pick-tie-changes {within the tie the cell with fewer changed groups wins, in either order} -body {
    list [dict get [ks::static_pick [list [cell a 110 2.0 3] [cell b 112 2.001 2]] 100.0 $params] code] \
        [dict get [ks::static_pick [list [cell b 112 2.001 2] [cell a 110 2.0 3]] 100.0 $params] code]
} -result {b b}

test static-pick-tie-delay {within the tie and with as many changes the faster cell wins, in either order} -body {
    list [dict get [ks::static_pick [list [cell a 112 2.0 2] [cell b 110 2.001 2]] 100.0 $params] code] \
        [dict get [ks::static_pick [list [cell b 110 2.001 2] [cell a 112 2.0 2]] 100.0 $params] code]
} -result {b b}

test static-pick-past-tie {just past the tie the less leaky cell wins despite more changes} -body {
    dict get [ks::static_pick [list [cell a 110 2.0 3] [cell b 110 2.0021 1]] 100.0 $params] code
} -result a

test static-pick-none {no cell within the penalty fails} -body {
    outcome {ks::static_pick [list [cell a 130 1.0] [cell b none 1.0]] 100.0 $params}
} -result {no variant is within the penalty}

test static-pick-garbled {a garbled leakage fails} -body {
    outcome {ks::static_pick [list [cell a 110 2x] [cell b 110 2.0]] 100.0 $params}
} -match glob -result {*leakage of a is '2x', not a number*}

# part pruning

test static-prune-tie {a near tie in leakage keeps the variant with fewer changes beside a faster one, in either order} -body {
    list [lmap item [ks::static_prune [list [cell a 100 2.0 3] [cell b 101 2.001 2]] 0.1] {dict get $item code}] \
        [lmap item [ks::static_prune [list [cell b 101 2.001 2] [cell a 100 2.0 3]] 0.1] {dict get $item code}]
} -result {{a b} {b a}}

test static-prune-past-tie {just past the tie the dominated variant goes despite fewer changes} -body {
    lmap item [ks::static_prune [list [cell a 100 2.0 3] [cell b 101 2.0021 2]] 0.1] {dict get $item code}
} -result a

test static-prune-more-changes {a dominated variant with more changes goes} -body {
    lmap item [ks::static_prune [list [cell a 100 2.0 2] [cell b 101 2.001 3]] 0.1] {dict get $item code}
} -result a

test static-prune-garbled {a garbled delay fails} -body {
    outcome {ks::static_prune [list [cell a 1x0 2.0 2] [cell b 101 2.0 3]] 0.1}
} -match glob -result {*delay of variant a is '1x0', not a number*}

# ngspice output

proc write_log {name text} {
    set path [file join $::root build test static $name.txt]
    ks::write_text $path $text
    return $path
}

test static-log-short-arc {an arc with no crossing reads as none} -body {
    set records [ks::read_static_log [write_log short "KS start\nKS arc B_rise 0 \nKS end"] {core b_inverter}]
    dict get [ks::static_figures $records 0 $xor2 1.8 test] arcs
} -result {B_rise none}

test static-log-garbled {a record with a field too many fails} -body {
    outcome {ks::read_static_log [write_log garbled "KS start\nKS leak lh 0 1e-12 2e-12 3e-12 4e-12\nKS end"] {core b_inverter}}
} -match glob -result {*garbled record 'KS leak lh 0 1e-12 2e-12 3e-12 4e-12'*}

test static-log-unfinished {a log that stops before its end record fails} -body {
    outcome {ks::read_static_log [write_log unfinished "KS start\nKS arc B_rise 0 1e-10"] {core b_inverter}}
} -match glob -result {*the run did not finish*}

test static-log-negative {a negative delay is no delay} -body {
    set records [ks::read_static_log [write_log negative "KS start\nKS arc B_rise 0 -1e-11\nKS end"] {core b_inverter}]
    outcome {ks::static_figures $records 0 $xor2 1.8 test}
} -match glob -result {*arc B_rise measured -1e-11 s, not a delay*}

test static-log-level-off {a sleep state solved with Y low where it must be high fails} -body {
    set records [ks::read_static_log [write_log level "KS start\nKS leak lh 0 1e-12 1e-12\nKS level lh 0 Y 0.16\nKS end"] {core b_inverter}]
    outcome {ks::static_figures $records 0 $xor2 1.8 test}
} -match glob -result {*Y solved at 0.160 V in state lh, where the state gives 1.80 V*}

# the levels of a full solution in both sleep states, with Y in lh given as asked
proc sleep_log {name y_low} {
    set lines [list "KS start"]
    foreach code {lh hh} an {1.8 0.0} y [list $y_low 0.0] {
        lappend lines "KS leak $code 0 1e-12 2e-12" "KS level $code 0 AN $an" "KS level $code 0 BN 0.0" "KS level $code 0 Y $y"
    }
    lappend lines "KS end"
    return [write_log $name [join $lines \n]]
}

test static-log-level-edge {a level just inside 10% of the supply passes} -body {
    set records [ks::read_static_log [sleep_log edge 1.621] {core b_inverter}]
    dict get [ks::static_figures $records 0 $xor2 1.8 test] leakage
} -result {lh {core 1.8 b_inverter 3.6} hh {core 1.8 b_inverter 3.6}}

test static-log-level-past {a level just past 10% of the supply fails} -body {
    set records [ks::read_static_log [sleep_log past 1.619] {core b_inverter}]
    outcome {ks::static_figures $records 0 $xor2 1.8 test}
} -match glob -result {*Y solved at 1.619 V in state lh*}

test static-log-state-missing {a log without one sleep state fails} -body {
    set records [ks::read_static_log [write_log state "KS start\nKS leak lh 0 1e-12 2e-12\nKS level lh 0 AN 1.8\nKS level lh 0 BN 0\nKS level lh 0 Y 1.8\nKS end"] {core b_inverter}]
    outcome {ks::static_figures $records 0 $xor2 1.8 test}
} -match glob -result {*no leakage in sleep state hh*}

test static-log-level-missing {a sleep state whose levels were not printed fails} -body {
    set records [ks::read_static_log [write_log unlevelled "KS start\nKS leak lh 0 1e-12 2e-12\nKS leak hh 0 1e-12 2e-12\nKS end"] {core b_inverter}]
    outcome {ks::static_figures $records 0 $xor2 1.8 test}
} -match glob -result {*no level of AN in sleep state lh*}

test static-log-no-leakage {a leakage that ngspice left empty fails} -body {
    set records [ks::read_static_log [write_log empty "KS start\nKS leak lh 0 1e-12\nKS end"] {core b_inverter}]
    outcome {ks::static_figures $records 0 $xor2 1.8 test}
} -match glob -result {*no leakage of b_inverter in state lh*}

# the assigner's figures against a hand-written deck

# Both decks run the same models on the same devices and diffusion, so we allow 1%.
# B_rise and B_fall differ by 11% and B_rise_A and B_fall_A by 3 times, so a swapped
# edge or a factor of 2 fails.
test static-hand-deck {the assigner's arcs on both edges and sleep leakage of xor2_1_mixed match a hand-written deck} -body {
    set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
    set typical [dict get $corners tt_025C_1v80]
    if {[dict get $typical vdd] != 1.8 || [dict get $params load_ff] != 5 || [dict get $params slew_ns] != 0.1 \
            || [dict get $params edge_ns] != 0.4} {
        error "the hand-written bench runs at 1.8 V with 5 fF, a 0.1 ns slew and the edge at 0.4 ns"
    }
    set options [ks::read_spice_options [file join $root signoff keeperslice.toml]]
    set table [ks::read_table [file join $root cells xor2_1_mixed.tcl] $template]

    set work [file join [temporaryDirectory] static_assigner]
    file delete -force $work
    file mkdir $work
    ks::write_spiceinit $work
    ks::static_deck [file join $work deck.sp] $template [list $table] $typical $::env(PDK_ROOT) $options $params {{arcs {rise fall}} leak}
    catch {exec -ignorestderr sh -c "cd '$work' && ngspice -b deck.sp > out.txt 2>&1"}
    set figure [ks::static_figures [ks::read_static_log [file join $work out.txt] {core b_inverter}] 0 $table 1.8 assigner]
    file delete -force $work

    set work [file join [temporaryDirectory] static_hand]
    file delete -force $work
    file mkdir $work
    ks::write_spiceinit $work
    ks::write_text [file join $work deck.sp] [join [list "* xor2_1_mixed by hand" \
        {*}[ks::model_lines $::env(PDK_ROOT) tt] ".temp 25" ".option $options" \
        ".include [file join $cases hand_xor2_1_mixed.spice]" \
        ".include [file join $cases hand_xor2_1_bench.spice]" ".end"] \n]
    catch {exec -ignorestderr sh -c "cd '$work' && ngspice -b deck.sp > out.txt 2>&1"}
    set text [ks::read_text [file join $work out.txt] "hand deck output"]
    file delete -force $work

    set misses {}
    foreach name {B_rise B_rise_A B_fall B_fall_A} {
        if {![regexp -line "^HAND arc $name (\\S+)\$" $text -> value]} {
            error "hand-written deck: no arc $name"
        }
        set hand [expr {[ks::figure $value "hand arc $name"] * 1e12}]
        set ours [dict get $figure arcs $name]
        if {abs($ours - $hand) > 0.01 * $hand} {
            lappend misses "$name: assigner [format %.1f $ours] ps, hand [format %.1f $hand] ps"
        }
    }
    foreach code {lh hh} {
        if {![regexp -line "^HAND leak $code (\\S+)\$" $text -> current]} {
            error "hand-written deck: no leakage in state $code"
        }
        set hand [expr {[ks::figure $current "hand leakage $code"] * 1.8e12}]
        set ours [tcl::mathop::+ {*}[dict values [dict get $figure leakage $code]]]
        if {abs($ours - $hand) > 0.01 * $hand} {
            lappend misses "$code: assigner [format %.3g $ours] pW, hand [format %.3g $hand] pW"
        }
    }
    set misses
} -result {}

# tables

test static-table-input {a domino_input that is the output fails} -body {
    outcome {ks::read_table [variant_table "domino_input B" "domino_input Y"] $::template}
} -match glob -result {*domino_input Y is not an input*}

test static-table-parts {a group split across the two parts fails} -body {
    outcome {ks::read_table [variant_table "b_inverter {MNB MPB}" "b_inverter {MNB MPB MP2}" ] $::template}
} -match glob -result {*parts must list every device exactly once*}

test static-table-fall-only {a falling-only device that the cell does not have fails} -body {
    outcome {ks::read_table [variant_table "fall_only {MP2 MN4 MPB}" "fall_only {MP2 MN4 MPX}"] $::template}
} -match glob -result {*fall_only names MPX, which is no device*}

test static-table-one-part {parts with a single part fail} -body {
    outcome {ks::read_table [variant_table "        b_inverter {MNB MPB}\n" ""] $::template}
} -match glob -result {*parts must split the cell in two or more*}

test static-table-parts-garbled {parts that are not a dict fail} -body {
    outcome {ks::read_table [variant_table "b_inverter {MNB MPB}" "b_inverter"] $::template}
} -match glob -result {*parts is not a dict*}

# placement

test static-positions {every Vth assignment of xor2_1 leaves every group where it is drawn} -body {
    set drawn [ks::group_positions $template $xor2]
    set groups [lsort [dict keys [dict get $xor2 groups]]]
    set moved {}
    foreach assignment [ks::enumerate $xor2 $groups] {
        if {[ks::group_positions $template [ks::apply_assignment $xor2 $assignment]] ne $drawn} {
            lappend moved [ks::variant_code $assignment]
        }
    }
    llength $moved
} -result 0

finish
