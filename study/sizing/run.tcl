# Sizing study of the fast domino cells at schematic level

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root gen table.tcl]
source [file join $root gen diffusion.tcl]
foreach part {corners plan deck measure} {
    source [file join $root char $part.tcl]
}
foreach part {netlist bench score prune} {
    source [file join $root assign $part.tcl]
}
set argv0 {}
source [file join $root assign assign.tcl]

namespace eval study {
    variable cells {dom_and2_1_fast dom_or2_1_fast dom_ao21_1_fast}
    variable roles {precharge keeper footer pulldown out_p out_n}

    # Each variant moves one role, or the devices named, away from the table's width.
    # One more step past the widest nfet or pfet would put a gate's poly end cap in
    # the specification's poly keep-out at the cell's top or bottom edge.
    variable sweep {
        keeper    {0.42 0.63 0.84}
        precharge {0.42 0.63}
        out_p     {0.84 1.05 1.26 1.47}
        out_n     {0.42 0.63}
        footer    {0.63 0.84 1.05}
        pulldown  {0.63 0.84 1.05}
    }
    variable extra {
        dom_ao21_1_fast {{MB1 0.63} {MA1 1.05 MA2 1.05}}
    }

    # Reference, not a candidate: with its gate on CLK the keeper is off while evaluating
    variable reference {keeper_gate CLK}
}

# Width or keeper-gate changes
proc study::change {table overrides} {
    dict for {key value} $overrides {
        set field w
        if {$key eq "keeper_gate"} {
            lassign {keeper g} key field
        }
        set hit 0
        dict for {device info} [dict get $table devices] {
            if {$device eq $key || [dict get $info role] eq $key} {
                dict set table devices $device $field $value
                set hit 1
            }
        }
        if {!$hit} {
            error "[dict get $table name] has no device or role $key"
        }
    }
    return $table
}

proc study::width {table role} {
    set widths {}
    dict for {device info} [dict get $table devices] {
        if {[dict get $info role] eq $role} {
            lappend widths [dict get $info w]
        }
    }
    return [join [lsort -unique -real $widths] /]
}

proc study::variants {table} {
    variable sweep
    variable extra
    variable reference
    set variants [list {}]
    dict for {role widths} $sweep {
        foreach w $widths {
            if {[study::width $table $role] ne $w} {
                lappend variants [list $role $w]
            }
        }
    }
    if {[dict exists $extra [dict get $table name]]} {
        lappend variants {*}[dict get $extra [dict get $table name]]
    }
    lappend variants $reference
    return $variants
}

# Each variant's figures, from the assigner's own benches and settings
proc study::cell {root template corners params options cell} {
    variable roles
    set table [ks::read_table [file join $root cells $cell.tcl] $template]
    set overrides_list [study::variants $table]
    set variants [lmap overrides $overrides_list {study::change $table $overrides}]
    set score [dict get $corners [dict get $params score_corner]]
    set slow [dict get $corners [dict get $params evaluate_corner]]
    set hot [dict get $corners [dict get $params hold_corner]]
    set work [file join $root build study sizing $cell]
    file delete -force $work
    set start [clock milliseconds]
    set records [ks::run_assign_decks $work [list score $score {arcs share} \
        slow $slow {precharge evaluate share} hot $hot {hold share}] $template $variants $params $options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set shares [dict exists $table charge_share]

    set rows {}
    set index 0
    foreach overrides $overrides_list variant $variants {
        set change [join [lmap {key w} $overrides {string cat $key = $w}] ", "]
        set row [dict create change [expr {$change eq "" ? "table" : $change}]]
        foreach role $roles {
            dict set row $role [study::width $variant $role]
        }
        dict set row hold [ks::hold_lowest [dict get $records hot] $index [dict get $hot vdd]]
        foreach temp [dict get $params evaluate_temps] {
            dict set row evaluate_$temp [study::evaluate_at [dict get $records slow] $index $temp]
        }
        set slowest {}
        dict for {arc pair} [ks::arc_delays [dict get $records score] $index] {
            lassign $pair dynamic inverter
            if {$dynamic eq "none" || $inverter eq "none"} {
                error "$cell [dict get $row change]: arc $arc never switches"
            }
            if {$slowest eq "" || $dynamic + $inverter > [lindex $slowest 1]} {
                set slowest [list $arc [expr {$dynamic + $inverter}] $dynamic]
            }
        }
        lassign $slowest arc_name arc arc_x
        dict set row arc $arc
        dict set row arc_x $arc_x
        dict set row arc_case $arc_name
        dict set row precharge_time [ks::precharge_time [dict get $records slow] $index]
        if {[dict get $row precharge_time] eq "none"} {
            error "$cell [dict get $row change]: the precharge arc never switches"
        }
        foreach {key corner} [list tt $score ss $slow ff $hot] {
            set run [dict get {tt score ss slow ff hot} $key]
            dict set row droop_$key [expr {$shares ? [ks::share_droop [dict get $records $run] $index [dict get $corner vdd]] : "-"}]
        }
        lappend rows $row
        incr index
    }
    return [list $seconds $rows $records]
}

# Slowest evaluate time at one temperature, in ps
proc study::evaluate_at {records variant temp} {
    set values {}
    foreach record [ks::variant_records $records evaluate $variant 3] {
        if {[lindex $record 0] == $temp} {
            lappend values [ks::ps [ks::measured [lindex $record 4] "evaluate time of variant $variant"]]
        }
    }
    set worst [ks::worst_or_none $values]
    if {$worst eq "none"} {
        error "variant $variant: the dynamic node never falls to 10% at $temp C"
    }
    return $worst
}

proc study::print {cell rows temps} {
    variable roles
    puts "\n$cell, one row per variant"
    set format "%-20s %4s %4s %4s %9s %5s %5s | %7s %5s %5s %6s %5s %14s %6s | %5s %5s %5s"
    puts [format $format change pre keep foot pulldown out_p out_n \
        hold% ev[lindex $temps 0] ev[lindex $temps 1] arc_tt arc_x arc_from pre_ss droop_tt ss ff]
    foreach row $rows {
        set droops {}
        foreach key {tt ss ff} {
            set value [dict get $row droop_$key]
            lappend droops [expr {$value eq "-" ? "-" : [format %.1f $value]}]
        }
        puts [format $format [dict get $row change] {*}[lmap role $roles {dict get $row $role}] \
            [format %.3f [dict get $row hold]] [format %.0f [dict get $row evaluate_[lindex $temps 0]]] \
            [format %.0f [dict get $row evaluate_[lindex $temps 1]]] [format %.1f [dict get $row arc]] \
            [format %.1f [dict get $row arc_x]] [dict get $row arc_case] \
            [format %.0f [dict get $row precharge_time]] {*}$droops]
    }
}

# Every case of the table's sizes (variant 0)
proc study::print_cases {cell records vdd_by_run} {
    puts "\n$cell, every case of the table's sizes"
    set holds [lmap record [ks::variant_records [dict get $records hot] hold 0 1] {
        format "%s %.3f" [lindex $record 0] [expr {100.0 * [lindex $record 2] / [dict get $vdd_by_run hot]}]}]
    puts "  hold       [join $holds {, }]"
    set evaluates [lmap record [ks::variant_records [dict get $records slow] evaluate 0 3] {
        format "%s C %s/%s %.1f" [lindex $record 0] [lindex $record 1] [lindex $record 2] [expr {[lindex $record 4] * 1e12}]}]
    puts "  evaluate   [join $evaluates {, }]"
    set arcs {}
    dict for {arc pair} [ks::arc_delays [dict get $records score] 0] {
        lassign $pair dynamic inverter
        lappend arcs [format "%s %.1f (X %.1f)" $arc [expr {$dynamic + $inverter}] $dynamic]
    }
    puts "  arc        [join $arcs {, }]"
}

proc study::main {root} {
    variable cells
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set template [ks::read_template [file join $root template ks12t.tcl]]
    set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
    set params [ks::load_dict [file join $root assign params.tcl] "assigner settings"]
    set options [ks::read_spice_options [file join $root signoff keeperslice.toml]]
    set vdd_by_run [dict create hot [dict get $corners [dict get $params hold_corner] vdd]]
    set total 0.0
    foreach cell $cells {
        lassign [study::cell $root $template $corners $params $options $cell] seconds rows records
        study::print $cell $rows [dict get $params evaluate_temps]
        study::print_cases $cell $records $vdd_by_run
        set total [expr {$total + $seconds}]
    }
    puts [format "\nngspice wall time %.1f s, three decks per cell side by side" $total]
}

if {[catch {study::main $root} message]} {
    puts stderr "sizing study: $message"
    exit 1
}
