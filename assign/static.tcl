# Vth assigner for a static cell that a domino output drives, in three stages that make
# runs around the ngspice runs

set here [file dirname [file normalize [info script]]]
source [file join $here assign.tcl]
source [file join $root char switch.tcl]

namespace eval ks {}

# Edges of the domino input that switch the output, in every state of the other inputs
proc ks::static_arcs {table} {
    set pin [dict get $table domino_input]
    lassign [ks::cell_pins $table] inputs outputs
    set output [lindex $outputs 0]
    set function [dict get $table function $output]
    set sides [lsearch -all -inline -not -exact $inputs $pin]
    set arcs {}
    foreach edge {rise fall} {
        set before [expr {$edge eq "fall" ? 1 : 0}]
        foreach side [ks::vectors $sides] {
            set from [ks::evaluate $function [concat $side [list $pin $before]]]
            set to [ks::evaluate $function [concat $side [list $pin [expr {1 - $before}]]]]
            if {$from == $to} continue
            lappend arcs [dict create name [ks::arc_name ${pin}_$edge $side] pin $pin edge $edge \
                before $before side $side output $output output_edge [expr {$to ? "rise" : "fall"}]]
        }
    }
    if {[llength $arcs] == 0} {
        error "[dict get $table name]: $pin switches $output in no state"
    }
    return $arcs
}

# A domino output is high in sleep, and every other input may stand either way
proc ks::sleep_states {table} {
    set pin [dict get $table domino_input]
    set sides [lsearch -all -inline -not -exact [lindex [ks::cell_pins $table] 0] $pin]
    return [lmap side [ks::vectors $sides] {concat $side [list $pin 1]}]
}

# Nets whose level a solved state is checked on: the outputs, and every net that
# drives a gate and is driven by the cell
proc ks::checked_levels {table state} {
    lassign [ks::cell_pins $table] inputs outputs
    set gates {}
    dict for {device entry} [dict get $table devices] {
        lappend gates [dict get $entry g]
    }
    set levels [dict create]
    dict for {net value} [dict get [ks::off_state $table $state] values] {
        if {$net in $inputs || $net in {VGND VPWR}} continue
        if {$net in $outputs || $net in $gates} {
            dict set levels $net $value
        }
    }
    return $levels
}

proc ks::static_supplies {table} {
    return [lmap part [dict keys [dict get $table parts]] {string cat VPWR_ [string toupper $part]}]
}

# One deck of many variants side by side, each part on a supply of its own.
# blocks: {arcs EDGES} measures the domino input's arcs on those edges, {leak} the sleep states.
proc ks::static_deck {path template variants corner pdk_root options params blocks} {
    set first [lindex $variants 0]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set ramp [expr {[dict get $params slew_ns] / 0.6}]
    lassign [ks::cell_pins $first] inputs outputs
    set parts [dict keys [dict get $first parts]]
    set supplies [ks::static_supplies $first]
    set ports [concat $inputs [list [lindex $outputs 0] VGND] $supplies]
    set count [llength $variants]
    set edge_ns [dict get $params edge_ns]
    set tail [expr {[dict get $params tail_ns] * 1e-9}]
    set step [expr {[dict get $params step_ps] * 1e-12}]
    set tran "tran [format %.6g [expr {$step / 2}]]"

    set lines [list "* [dict get $first name] variants at [dict get $corner name]"]
    lappend lines {*}[ks::model_lines $pdk_root [dict get $corner process]]
    lappend lines ".temp [dict get $corner temp]" ".option $options"
    set index 0
    foreach variant $variants {
        set map [dict create]
        foreach part $parts supply $supplies {
            foreach device [dict get $variant parts $part] {
                dict set map $device $supply
            }
        }
        lappend lines [ks::variant_subckt $template $variant cell_$index $ports $map]
        set nodes [lmap part $parts {string cat s $part _ $index}]
        lappend lines "xv$index [string tolower [join $inputs]] y$index 0 [join $nodes] cell_$index"
        foreach node $nodes {
            lappend lines "v_$node $node 0 $vdd"
        }
        lappend lines "c_y$index y$index 0 [dict get $params load_ff]f"
        incr index
    }
    foreach pin $inputs {
        lappend lines "v_[string tolower $pin] [string tolower $pin] 0 pwl(0 0 1 0)"
    }
    lappend lines .control "echo KS start"

    foreach block $blocks {
        switch -- [lindex $block 0] {
            arcs {
                foreach arc [ks::static_arcs $first] {
                    if {[dict get $arc edge] ni [lindex $block 1]} continue
                    set pin [dict get $arc pin]
                    set initial [concat [dict get $arc side] [list $pin [dict get $arc before]]]
                    set events [list [list $edge_ns $pin [expr {1 - [dict get $arc before]}]]]
                    set pwls [ks::sequence_pwls $inputs $initial $events $vdd $ramp]
                    lappend lines {*}[ks::alter_pwls $pwls]
                    lappend lines "$tran [format %.6g [expr {$edge_ns * 1e-9 + $tail}]] 0 [format %.6g $step]"
                    set start [format %.6g [expr {($edge_ns - 0.1) * 1e-9}]]
                    set from [string tolower $pin]
                    for {set k 0} {$k < $count} {incr k} {
                        lappend lines "meas tran d$k trig v($from) val=$half [dict get $arc edge]=1 td=$start targ v(y$k) val=$half [dict get $arc output_edge]=1 td=$start"
                        lappend lines "echo KS arc [dict get $arc name] $k \$&d$k"
                    }
                }
            }
            leak {
                lappend lines "option abstol=$::ks::leak_abstol"
                foreach state [ks::sleep_states $first] {
                    set code [ks::state_code $state]
                    lappend lines {*}[ks::alter_pwls [ks::sequence_pwls $inputs $state {} $vdd $ramp]] "op"
                    set levels [ks::checked_levels $first $state]
                    for {set k 0} {$k < $count} {incr k} {
                        set fields {}
                        foreach part $parts {
                            lappend lines "let l${part}_$k = -i(v_s${part}_$k)"
                            lappend fields "\$&l${part}_$k"
                        }
                        lappend lines "echo KS leak $code $k [join $fields]"
                        dict for {net value} $levels {
                            set node [expr {$net in $outputs ? "y$k" : "xv$k.[string tolower $net]"}]
                            lappend lines "let n_$k = v($node)" "echo KS level $code $k $net \$&n_$k"
                        }
                    }
                }
            }
            default {
                error "unknown bench block [lindex $block 0]"
            }
        }
    }
    lappend lines "echo KS end" "quit" ".endc" ".end"
    ks::write_text $path [join $lines \n]
}

# Records of a static deck; every kind is there, if only empty
proc ks::read_static_log {path parts} {
    set records [ks::read_assign_log $path [dict create arc 3 leak [expr {2 + [llength $parts]}] level 4]]
    foreach kind {arc leak level} {
        if {![dict exists $records $kind]} {
            dict set records $kind {}
        }
    }
    return $records
}

# Figures of variant k of one deck: arcs in ps ("none" where Y never crossed), and the
# leakage in pW of each part in each sleep state. A solved state off its levels stops.
proc ks::static_figures {records k table vdd what} {
    variable state_share
    variable rail_margin
    set parts [dict keys [dict get $table parts]]
    set arcs [dict create]
    foreach record [dict get $records arc] {
        lassign $record name index value
        if {$index != $k} continue
        set delay [ks::measured $value "$what arc $name"]
        if {$delay ne "none" && $delay <= 0} {
            error "$what: arc $name measured [format %.3g $delay] s, not a delay"
        }
        dict set arcs $name [ks::ps $delay]
    }
    set leakage [dict create]
    foreach record [dict get $records leak] {
        if {[lindex $record 1] != $k} continue
        set code [lindex $record 0]
        set values {}
        foreach part $parts current [lrange $record 2 end] {
            set current [ks::measured $current "$what leakage of $part in state $code"]
            if {$current eq "none"} {
                error "$what: no leakage of $part in state $code"
            }
            lappend values $part [expr {$current * $vdd * 1e12}]
        }
        dict set leakage $code $values
    }
    if {[llength [dict get $records leak]] > 0} {
        set expected [dict create]
        foreach state [ks::sleep_states $table] {
            dict set expected [ks::state_code $state] [ks::checked_levels $table $state]
        }
        set seen {}
        foreach record [dict get $records level] {
            lassign $record code index net value
            if {$index != $k} continue
            lappend seen "$code $net"
            set value [ks::measured $value "$what level of $net in state $code"]
            if {$value eq "none"} {
                error "$what: no level of $net in state $code"
            }
            if {![dict exists $expected $code $net]} {
                error "$what: level of $net in unknown state $code"
            }
            set wanted [expr {[dict get $expected $code $net] * $vdd}]
            if {abs($value - $wanted) > $state_share * $vdd || $value < -$rail_margin || $value > $vdd + $rail_margin} {
                error "$what: $net solved at [format %.3f $value] V in state $code, where the state gives [format %.2f $wanted] V"
            }
        }
        dict for {code levels} $expected {
            if {![dict exists $leakage $code]} {
                error "$what: no leakage in sleep state $code"
            }
            foreach net [dict keys $levels] {
                if {"$code $net" ni $seen} {
                    error "$what: no level of $net in sleep state $code"
                }
            }
        }
    }
    return [dict create arcs $arcs leakage $leakage]
}

# Worst arc of one edge, "none" when any never switched
proc ks::edge_worst {figure edge} {
    set values {}
    dict for {name delay} [dict get $figure arcs] {
        if {[string match "*_${edge}*" $name]} {
            lappend values $delay
        }
    }
    if {[llength $values] == 0} {
        error "no $edge arc to pick the worst from"
    }
    return [ks::worst_or_none $values]
}

# Mean over the sleep states of the named parts' leakage
proc ks::sleep_leakage {figure {parts {}}} {
    set total 0.0
    set count 0
    dict for {code values} [dict get $figure leakage] {
        dict for {part value} $values {
            if {[llength $parts] == 0 || $part in $parts} {
                set total [expr {$total + $value}]
            }
        }
        incr count
    }
    if {$count == 0} {
        error "no sleep state to take the leakage mean of"
    }
    return [expr {$total / $count}]
}

# Every variant of every part with the other parts as drawn, as {part assignment table}
proc ks::static_pool {table} {
    set pool {}
    dict for {part devices} [dict get $table parts] {
        set groups [ks::part_groups $table $devices]
        foreach assignment [ks::enumerate $table $groups] {
            lappend pool [list $part $assignment [ks::apply_assignment $table $assignment]]
        }
    }
    return $pool
}

proc ks::static_setup {root cell} {
    set setup [ks::assign_setup $root $cell]
    if {![dict exists $setup table domino_input]} {
        error "cell $cell has no domino_input, so it has no critical arcs for the assigner"
    }
    return $setup
}

proc ks::static_corner {setup key} {
    return [dict get $setup corners [dict get $setup params $key]]
}

# Stage 1: every part variant, dealt round the part decks
proc ks::static_part_decks {root cell decks} {
    set setup [ks::static_setup $root $cell]
    dict with setup {}
    file delete -force $work
    set pool [ks::static_pool $table]
    set score [ks::static_corner $setup score_corner]
    for {set deck 0} {$deck < $decks} {incr deck} {
        set folder [file join $work part_$deck]
        file mkdir $folder
        ks::write_spiceinit $folder
        set variants {}
        for {set index $deck} {$index < [llength $pool]} {incr index $decks} {
            lappend variants [lindex $pool $index 2]
        }
        if {[llength $variants] == 0} {
            error "$decks part decks is more than the [llength $pool] variants"
        }
        ks::static_deck [file join $folder deck.sp] $template $variants $score $::env(PDK_ROOT) $options $params {{arcs rise} leak}
    }
}

# Every part variant scored from its deck, then rejected if an arc never switches, and
# each part pruned on its worst rising arc and its own sleep leakage
proc ks::static_parts {setup decks} {
    dict with setup {}
    set pool [ks::static_pool $table]
    set vdd [dict get [ks::static_corner $setup score_corner] vdd]
    set parts [dict create]
    for {set deck 0} {$deck < $decks} {incr deck} {
        set log [file join $work part_$deck ngspice.txt]
        set records [ks::read_static_log $log [dict keys [dict get $table parts]]]
        set k 0
        for {set index $deck} {$index < [llength $pool]} {incr index $decks} {
            lassign [lindex $pool $index] part assignment variant
            set figure [ks::static_figures $records $k $table $vdd "variant $index of $log"]
            set delay [ks::edge_worst $figure rise]
            dict lappend parts $part [dict create code [ks::variant_code $assignment] assignment $assignment \
                figure $figure delay $delay leakage [ks::sleep_leakage $figure $part] \
                changed [ks::changed_groups $table $assignment] \
                failures [expr {$delay eq "none" ? [list "an arc never switches"] : {}}]]
            incr k
        }
    }
    set result [dict create]
    dict for {part items} $parts {
        set groups [ks::part_groups $table [dict get $table parts $part]]
        set passing [lmap item $items {expr {[llength [dict get $item failures]] > 0 ? [continue] : $item}}]
        dict set result $part [dict create groups $groups items $items \
            survivors [ks::static_prune $passing [dict get $params leakage_tie_percent]]]
    }
    return $result
}

# The drawn cell with the named devices' groups fast
proc ks::with_fast {table devices} {
    set assignment {}
    foreach device $devices {
        set group [dict get $table devices $device group]
        lappend assignment $group [lindex [ks::vth_choices $table $group] 0]
    }
    return [ks::apply_assignment $table $assignment]
}

# Pruning on delay and leakage, where a leakage within the tie of another's does not
# let the item with more changed groups drop the one with fewer, so that the choice can
# still see the tie
proc ks::static_prune {items tie_percent} {
    set kept {}
    foreach item $items {
        set pair [ks::item_figures $item]
        set dominated 0
        foreach other $items {
            set other_pair [ks::item_figures $other]
            if {![ks::dominates $other_pair $pair]} continue
            set near [expr {abs([lindex $other_pair 1] - [lindex $pair 1]) \
                <= min([lindex $other_pair 1], [lindex $pair 1]) * $tie_percent / 100.0}]
            if {$near && [dict get $other changed] > [dict get $item changed]} continue
            set dominated 1
            break
        }
        if {!$dominated} {
            lappend kept $item
        }
    }
    return $kept
}

# Whole cells: the drawn one, the drawn one with its falling-only devices fast, and
# every pair of part survivors
proc ks::static_candidates {setup decks} {
    dict with setup {}
    set parts [ks::static_parts $setup $decks]
    lassign [dict keys $parts] first second
    set reference [lindex [dict get $parts $first items] 0]
    set candidates [list [dict create code drawn assignment {}] \
        [dict create code falling_fast assignment {} fast [dict get $table fall_only]]]
    foreach one [dict get $parts $first survivors] {
        foreach two [dict get $parts $second survivors] {
            lappend candidates [dict create code "[dict get $one code]/[dict get $two code]" \
                assignment [concat [dict get $one assignment] [dict get $two assignment]] \
                estimate [list [expr {[dict get $one delay] + [dict get $two delay] - [dict get $reference delay]}] \
                    [expr {[dict get $one leakage] + [dict get $two leakage]}]]]
        }
    }
    set cells [lmap candidate $candidates {
        if {[dict exists $candidate fast]} {
            ks::with_fast $table [dict get $candidate fast]
        } else {
            ks::apply_assignment $table [dict get $candidate assignment]
        }
    }]
    return [dict create parts $parts candidates $candidates cells $cells]
}

# Stage 2: the whole cells at the scoring corner and the slow one
proc ks::static_cell_decks {root cell decks} {
    set setup [ks::static_setup $root $cell]
    set found [ks::static_candidates $setup $decks]
    dict with setup {}
    foreach {tag key blocks} {cell_score score_corner {{arcs {rise fall}} leak} cell_slow precharge_corner {{arcs {rise fall}}}} {
        set folder [file join $work $tag]
        file delete -force $folder
        file mkdir $folder
        ks::write_spiceinit $folder
        ks::static_deck [file join $folder deck.sp] $template [dict get $found cells] \
            [ks::static_corner $setup $key] $::env(PDK_ROOT) $options $params $blocks
    }
}

# Groups in which an assignment differs from the drawn cell
proc ks::changed_groups {table assignment} {
    set changed 0
    foreach {group model} $assignment {
        set device [lindex [dict get $table groups $group order] 0]
        if {[dict get $table devices $device device] ne $model} {
            incr changed
        }
    }
    return $changed
}

# The least leaky item within the penalty. Items within leakage_tie_percent of the least
# count as tied, because a group that is on in every sleep state barely changes the
# leakage; among them the fewest changed groups wins, then the faster rising arc.
proc ks::static_pick {items reference params} {
    set legal {}
    foreach item $items {
        if {[ks::within_penalty [dict get $item delay] $reference [dict get $params penalty_percent]]} {
            lappend legal $item
        }
    }
    if {[llength $legal] == 0} {
        error "no variant is within the penalty"
    }
    set least [tcl::mathfunc::min {*}[lmap item $legal {ks::figure [dict get $item leakage] "leakage of [dict get $item code]"}]]
    set bound [expr {$least * (1.0 + [dict get $params leakage_tie_percent] / 100.0)}]
    set chosen {}
    foreach item $legal {
        if {[dict get $item leakage] > $bound} continue
        if {$chosen eq ""} {
            set chosen $item
            continue
        }
        set fewer [expr {[dict get $item changed] - [dict get $chosen changed]}]
        if {$fewer < 0 || ($fewer == 0 && [dict get $item delay] < [dict get $chosen delay])} {
            set chosen $item
        }
    }
    return $chosen
}

# Stage 3: the least leaky whole cell within the penalty on the worst rising arc
proc ks::static_choose {root cell decks table_out study_out} {
    set setup [ks::static_setup $root $cell]
    set found [ks::static_candidates $setup $decks]
    dict with setup {}
    set parts [dict keys [dict get $table parts]]
    set runs [dict create]
    foreach {tag key} {cell_score score_corner cell_slow precharge_corner} {
        dict set runs $tag [ks::read_static_log [file join $work $tag ngspice.txt] $parts]
    }
    set score_vdd [dict get [ks::static_corner $setup score_corner] vdd]
    set slow_vdd [dict get [ks::static_corner $setup precharge_corner] vdd]
    set confirmed {}
    set k 0
    foreach candidate [dict get $found candidates] {
        set score [ks::static_figures [dict get $runs cell_score] $k $table $score_vdd "cell $k at the scoring corner"]
        set slow [ks::static_figures [dict get $runs cell_slow] $k $table $slow_vdd "cell $k at the slow corner"]
        lappend confirmed [dict merge $candidate [dict create score $score slow $slow \
            delay [ks::edge_worst $score rise] leakage [ks::sleep_leakage $score] \
            changed [ks::changed_groups $table [dict get $candidate assignment]]]]
        incr k
    }
    set drawn [lindex $confirmed 0]
    if {[dict get $drawn delay] eq "none"} {
        error "the drawn $cell: an arc never switches"
    }
    set reference [dict get $drawn delay]
    set chosen [ks::static_pick [lrange $confirmed 2 end] $reference $params]

    # the mixed cell keeps the drawing, so its groups must stand where the drawn ones do
    set mixed [ks::apply_assignment $table [dict get $chosen assignment]]
    if {[ks::group_positions $template $mixed] ne [ks::group_positions $template $table]} {
        error "variant [dict get $chosen code] moves a diffusion group, so it does not fit the drawn $cell"
    }
    set mixed_name ${cell}_mixed
    dict set mixed name $mixed_name
    ks::write_table $table_out $mixed "# Generated by assign/static.tcl from cells/$cell.tcl; do not edit"
    set summary [dict create cell $cell parts [dict get $found parts] confirmed $confirmed \
        chosen [dict get $chosen code] reference $reference params $params mixed_name $mixed_name \
        states [lmap state [ks::sleep_states $table] {ks::state_code $state}] \
        fall_only [dict get $table fall_only] domino_input [dict get $table domino_input]]
    ks::write_text [file join $work summary.tcl] $summary
    ks::write_static_study $study_out $summary [ks::run_note $root [file join build assign [file tail $study_out]]]
    return $summary
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh assign/static.tcl part-decks CELL DECKS | cell-decks CELL DECKS | choose CELL DECKS TABLE_OUT STUDY_OUT"
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    switch -- $command/[llength $arguments] {
        part-decks/2 { set script {ks::static_part_decks $root {*}$arguments} }
        cell-decks/2 { set script {ks::static_cell_decks $root {*}$arguments} }
        choose/4 {
            source [file join $here static_study.tcl]
            set script {ks::static_choose $root {*}$arguments}
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
    if {[catch $script message]} {
        puts stderr "assign: $message"
        exit 1
    }
}
