# Vth assigner for one domino cell, in three stages that make runs around the ngspice runs

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root gen table.tcl]
source [file join $root gen diffusion.tcl]
foreach part {corners plan deck measure} {
    source [file join $root char $part.tcl]
}
foreach part {netlist bench score prune} {
    source [file join $here $part.tcl]
}

namespace eval ks {
    variable run_tags {score slow hot}
}

# The three decks of one list of variants: delays and leakage at the scoring corner,
# precharge and evaluate at the slow one, keeper hold at the hot one
proc ks::variant_decks {tag corners params} {
    return [list ${tag}_score [dict get $corners [dict get $params score_corner]] {arcs leak share} \
        ${tag}_slow [dict get $corners [dict get $params precharge_corner]] {precharge evaluate share} \
        ${tag}_hot [dict get $corners [dict get $params hold_corner]] {hold share}]
}

# Figures of every variant of a list, from the logs of its three decks
proc ks::measure_variants {work tag variants corners params} {
    variable run_tags
    set score [dict get $corners [dict get $params score_corner]]
    set slow [dict get $corners [dict get $params precharge_corner]]
    set hot [dict get $corners [dict get $params hold_corner]]
    set shares [dict exists [lindex $variants 0] charge_share]
    set records [ks::read_run_logs $work [lmap run $run_tags {string cat $tag _ $run}]]
    set runs [dict create score [dict get $records ${tag}_score] slow [dict get $records ${tag}_slow] \
        hot [dict get $records ${tag}_hot]]

    set figures {}
    for {set index 0} {$index < [llength $variants]} {incr index} {
        set figure [dict create]
        dict set figure arcs [ks::arc_delays [dict get $runs score] $index]
        dict set figure leakage [ks::leakage_means [dict get $runs score] $index [dict get $score vdd]]
        dict set figure precharge [ks::precharge_time [dict get $runs slow] $index]
        dict set figure evaluate [ks::evaluate_slowest [dict get $runs slow] $index]
        dict set figure hold [ks::hold_lowest [dict get $runs hot] $index [dict get $hot vdd]]
        if {$shares} {
            set droops [dict create]
            foreach {run corner} [list score $score slow $slow hot $hot] {
                dict set droops [dict get $corner name] [ks::share_droop [dict get $runs $run] $index [dict get $corner vdd]]
            }
            dict set figure share $droops
        }
        lappend figures $figure
    }
    return $figures
}

# Worst evaluate arc of one segment ("dynamic", "inverter") or of both added
proc ks::segment_delay {figure segment} {
    set arcs {}
    dict for {name pair} [dict get $figure arcs] {
        lassign $pair dynamic inverter
        switch -- $segment {
            dynamic { set delay $dynamic }
            inverter { set delay $inverter }
            cell {
                set delay [expr {$dynamic eq "none" || $inverter eq "none" ? "none" : $dynamic + $inverter}]
            }
        }
        lappend arcs [list $name evaluate $delay]
    }
    return [lindex [ks::critical_arc $arcs] 1]
}

proc ks::leakage_of {figure segment} {
    lassign [dict get $figure leakage mean] dynamic inverter
    switch -- $segment {
        dynamic { return $dynamic }
        inverter { return $inverter }
        cell { return [expr {$dynamic + $inverter}] }
    }
}

# Reasons a variant breaks a margin; an empty list passes
proc ks::margin_failures {figure limits params} {
    set reasons {}
    set bound [expr {[dict get $params precharge_bound_ns] * 1000.0}]
    set precharge [dict get $figure precharge]
    if {$precharge eq "none" || $precharge > $bound} {
        lappend reasons "precharge [ks::shown $precharge] ps over [ks::shown $bound] ps"
    }
    set hold [dict get $figure hold]
    if {$hold < [dict get $limits keeper_hold min]} {
        lappend reasons "keeper hold [format %.1f $hold]% under [dict get $limits keeper_hold min]%"
    }
    set evaluate [dict get $figure evaluate]
    if {$evaluate eq "none" || $evaluate > [dict get $limits evaluate max]} {
        lappend reasons "evaluate [ks::shown $evaluate] ps over [dict get $limits evaluate max] ps"
    }
    if {[dict exists $figure share]} {
        dict for {corner droop} [dict get $figure share] {
            if {$droop > [dict get $limits charge_share max]} {
                lappend reasons "droop [format %.1f $droop]% at $corner over [dict get $limits charge_share max]%"
            }
        }
    }
    if {[ks::segment_delay $figure cell] eq "none"} {
        lappend reasons "an evaluate arc never switches"
    }
    return $reasons
}

proc ks::shown {value} {
    return [expr {$value eq "none" ? "none" : [format %.0f $value]}]
}

proc ks::fast_assignment {table groups} {
    set assignment {}
    foreach group $groups {
        set device [lindex [dict get $table groups $group order] 0]
        lappend assignment $group [dict get $table devices $device device]
    }
    return $assignment
}

proc ks::part_variants {table part} {
    set groups [ks::part_groups $table [dict get $table parts $part]]
    set assignments [ks::enumerate $table $groups]
    set variants [lmap assignment $assignments {ks::apply_assignment $table $assignment}]
    return [list $groups $assignments $variants]
}

# Every variant of one part with the other part fast, from its decks' logs
proc ks::score_part {work table part params corners limits} {
    lassign [ks::part_variants $table $part] groups assignments variants
    set figures [ks::measure_variants $work $part $variants $corners $params]
    set items {}
    foreach assignment $assignments figure $figures {
        lappend items [dict create code [ks::variant_code $assignment] assignment $assignment \
            delay [ks::segment_delay $figure $part] leakage [ks::leakage_of $figure $part] \
            figure $figure failures [ks::margin_failures $figure $limits $params]]
    }
    return [dict create groups $groups items $items]
}

# Inputs of every stage, read again by each so that no stage keeps state
proc ks::assign_setup {root cell} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set setup [dict create root $root cell $cell work [file join $root build assign $cell]]
    dict set setup template [ks::read_template [file join $root template ks12t.tcl]]
    dict set setup table [ks::read_table [file join $root cells $cell.tcl] [dict get $setup template]]
    dict set setup corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
    dict set setup limits [ks::read_spec_limits [file join $root signoff keeperslice.limits.toml]]
    dict set setup options [ks::read_spice_options [file join $root signoff keeperslice.toml]]
    dict set setup params [ks::load_dict [file join $root assign params.tcl] "assigner settings"]
    return $setup
}

# Stage 1: the decks of both parts, every variant of each with the other part fast
proc ks::assign_part_decks {root cell} {
    set setup [ks::assign_setup $root $cell]
    dict with setup {}
    file delete -force $work
    file mkdir $work
    foreach part {dynamic inverter} {
        set variants [lindex [ks::part_variants $table $part] 2]
        ks::write_run_decks $work [ks::variant_decks $part $corners $params] $template $variants $params $options
    }
}

# Steps 1 to 4 from the part logs: split, enumerate, score, reject failing variants,
# prune each part and combine. The estimated prune is reported only.
proc ks::assign_candidates {setup} {
    dict with setup {}
    set parts [dict create]
    foreach part {dynamic inverter} {
        dict set parts $part [ks::score_part $work $table $part $params $corners $limits]
    }
    set survivors [dict create]
    foreach part {dynamic inverter} {
        dict set survivors $part [ks::part_survivors [dict get $parts $part items]]
    }
    set combinations [ks::combine [dict get $survivors dynamic] [dict get $survivors inverter]]
    set estimated [ks::prune $combinations]

    # the reference is the rule-based fast cell, measured whole
    set dynamic_fast [ks::fast_assignment $table [dict get $parts dynamic groups]]
    set inverter_fast [ks::fast_assignment $table [dict get $parts inverter groups]]
    set candidates [list [dict create code fast dynamic $dynamic_fast inverter $inverter_fast]]
    foreach combination $combinations {
        lappend candidates $combination
    }
    set cells [lmap candidate $candidates {
        ks::apply_assignment $table [concat [dict get $candidate dynamic] [dict get $candidate inverter]]}]
    return [dict create parts $parts survivors $survivors combinations $combinations \
        estimated $estimated candidates $candidates cells $cells]
}

# Stage 2: the decks of every candidate as a whole cell
proc ks::assign_cell_decks {root cell} {
    set setup [ks::assign_setup $root $cell]
    set found [ks::assign_candidates $setup]
    dict with setup {}
    ks::write_run_decks $work [ks::variant_decks cell $corners $params] $template [dict get $found cells] $params $options
}

# Stage 3: step 5, every combination confirmed as a whole cell, margins first, then
# the penalty, and the least leaky cell within it becomes the mixed table
proc ks::assign {root cell table_out study_out} {
    set setup [ks::assign_setup $root $cell]
    set found [ks::assign_candidates $setup]
    dict with setup {}
    dict with found {}

    set figures [ks::measure_variants $work cell $cells $corners $params]
    set confirmed {}
    foreach candidate $candidates figure $figures {
        lappend confirmed [dict merge $candidate [dict create figure $figure \
            delay [ks::segment_delay $figure cell] leakage [ks::leakage_of $figure cell] \
            failures [ks::margin_failures $figure $limits $params]]]
    }
    set fast [lindex $confirmed 0]
    if {[llength [dict get $fast failures]] > 0} {
        error "the fast cell $cell breaks a margin: [join [dict get $fast failures] {; }]"
    }
    set reference [dict get $fast delay]
    set chosen {}
    foreach item [lrange $confirmed 1 end] {
        if {[llength [dict get $item failures]] > 0} continue
        if {![ks::within_penalty [dict get $item delay] $reference [dict get $params penalty_percent]]} continue
        if {$chosen eq "" || [dict get $item leakage] < [dict get $chosen leakage]} {
            set chosen $item
        }
    }
    if {$chosen eq ""} {
        error "no variant of $cell passes every margin within the penalty"
    }

    set mixed [ks::apply_assignment $table [concat [dict get $chosen dynamic] [dict get $chosen inverter]]]
    regsub {_fast$} $cell {_mixed} mixed_name
    dict set mixed name $mixed_name
    ks::write_table $table_out $mixed "# Generated by assign/assign.tcl from cells/$cell.tcl; do not edit"
    set summary [dict create cell $cell parts $parts survivors $survivors combinations $combinations \
        estimated $estimated confirmed $confirmed chosen $chosen reference $reference params $params \
        limits $limits mixed_name $mixed_name]
    ks::write_text [file join $work summary.tcl] $summary
    ks::write_study $study_out $summary [ks::run_note $root [file join build assign [file tail $study_out]]]
    return $summary
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh assign/assign.tcl part-decks CELL | cell-decks CELL | choose CELL TABLE_OUT STUDY_OUT"
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    switch -- $command/[llength $arguments] {
        part-decks/1 { set script {ks::assign_part_decks $root {*}$arguments} }
        cell-decks/1 { set script {ks::assign_cell_decks $root {*}$arguments} }
        choose/3 {
            source [file join $here study.tcl]
            set script {ks::assign $root {*}$arguments}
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
