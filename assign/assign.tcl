# Vth assigner for one domino cell: tclsh assign/assign.tcl CELL TABLE_OUT STUDY_OUT
# CELL names the rule-based fast table cells/CELL.tcl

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

# Write the decks, then run them side by side, each in a folder of its own
proc ks::run_assign_decks {work decks template variants params options} {
    set script {}
    foreach {tag corner blocks} $decks {
        set folder [file join $work $tag]
        file mkdir $folder
        ks::write_spiceinit $folder
        ks::assign_deck [file join $folder deck.sp] $template $variants $corner $::env(PDK_ROOT) $options $params $blocks
        file delete [file join $folder status]
        append script "(cd '$folder' && ngspice -b deck.sp > out.txt 2>&1; echo \$? > status) & "
    }
    append script wait
    exec -ignorestderr sh -c $script
    set records [dict create]
    foreach {tag corner blocks} $decks {
        set folder [file join $work $tag]
        set status [file join $folder status]
        if {![file exists $status]} {
            error "ngspice left no exit status for $tag"
        }
        set handle [open $status r]
        set code [string trim [read $handle]]
        close $handle
        if {$code ne "0"} {
            error "ngspice failed on $tag with exit status $code (see $folder/out.txt)"
        }
        dict set records $tag [ks::read_assign_log [file join $folder out.txt]]
    }
    return $records
}

# Figures of every variant of a list, from one deck per corner
proc ks::measure_variants {work tag template variants corners params options} {
    set score [dict get $corners [dict get $params score_corner]]
    set slow [dict get $corners [dict get $params precharge_corner]]
    set hot [dict get $corners [dict get $params hold_corner]]
    set shares [dict exists [lindex $variants 0] charge_share]
    set decks [list ${tag}_score $score {arcs leak share} ${tag}_slow $slow {precharge evaluate share} \
        ${tag}_hot $hot {hold share}]
    set records [ks::run_assign_decks $work $decks $template $variants $params $options]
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

# Score every variant of one part with the other part fast
proc ks::score_part {work template table part params corners options limits} {
    set groups [ks::part_groups $table [dict get $table parts $part]]
    set assignments [ks::enumerate $table $groups]
    set variants [lmap assignment $assignments {ks::apply_assignment $table $assignment}]
    set figures [ks::measure_variants $work $part $template $variants $corners $params $options]
    set items {}
    foreach assignment $assignments figure $figures {
        lappend items [dict create code [ks::variant_code $assignment] assignment $assignment \
            delay [ks::segment_delay $figure $part] leakage [ks::leakage_of $figure $part] \
            figure $figure failures [ks::margin_failures $figure $limits $params]]
    }
    return [dict create groups $groups items $items]
}

proc ks::assign {root cell table_out study_out} {
    set template [ks::read_template [file join $root template ks12t.tcl]]
    set table [ks::read_table [file join $root cells $cell.tcl] $template]
    set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
    set limits [ks::read_spec_limits [file join $root signoff keeperslice.limits.toml]]
    set options [ks::read_spice_options [file join $root signoff keeperslice.toml]]
    set params [ks::load_dict [file join $root assign params.tcl] "assigner settings"]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set work [file join $root build assign $cell]
    file delete -force $work
    file mkdir $work

    # steps 1 to 3: split, enumerate and score each part
    set parts [dict create]
    foreach part {dynamic inverter} {
        dict set parts $part [ks::score_part $work $template $table $part $params $corners $options $limits]
    }

    # step 4: reject failing variants, prune each part, combine; the estimated prune is reported only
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

    # step 5: confirm every combination as a whole cell, margins first, then the penalty
    set cells [lmap candidate $candidates {
        ks::apply_assignment $table [concat [dict get $candidate dynamic] [dict get $candidate inverter]]}]
    set figures [ks::measure_variants $work cell $template $cells $corners $params $options]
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
    ks::write_study $study_out $summary
    return $summary
}

# A table in the layout of the hand-written ones
proc ks::write_table {path table first_line} {
    set blocks {devices groups parts}
    set lines [list $first_line "dict create \\"]
    set keys [dict keys $table]
    foreach key $keys {
        set value [dict get $table $key]
        if {$key in {gates wires pins} && [dict size $value] == 0} continue
        if {$key in $blocks} {
            lappend lines "    $key \{"
            dict for {name entry} $value {
                if {$key eq "devices"} {
                    set entry [dict remove $entry type]
                }
                lappend lines "        [format %-6s $name] \{$entry\}"
            }
            lappend lines "    \} \\"
        } else {
            lappend lines "    $key [list $value] \\"
        }
    }
    set last [lindex $lines end]
    lset lines end [string range $last 0 end-2]
    ks::write_text $path [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh assign/assign.tcl CELL TABLE_OUT STUDY_OUT"
        exit 2
    }
    source [file join $here study.tcl]
    if {[catch {ks::assign $root {*}$argv} message]} {
        puts stderr "assign: $message"
        exit 1
    }
}
