# Sizing study of the fast domino cells: tclsh study/sizing/run.tcl decks CELL | page OUT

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

namespace eval study {
    variable cells {dom_and2_1_fast dom_or2_1_fast dom_ao21_1_fast}
    variable roles {precharge keeper footer pulldown out_p out_n}
    variable tags {score slow hot}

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

# Inputs shared by both subcommands
proc study::setup {root} {
    set limits_path [file join $root signoff keeperslice.limits.toml]
    set setup [dict create root $root]
    dict set setup template [ks::read_template [file join $root template ks12t.tcl]]
    dict set setup corners [ks::read_corners $limits_path]
    dict set setup limits [ks::read_spec_limits $limits_path]
    dict set setup params [ks::load_dict [file join $root assign params.tcl] "assigner settings"]
    dict set setup options [ks::read_spice_options [file join $root signoff keeperslice.toml]]
    set params [dict get $setup params]

    # The slow deck measures both the precharge arc and the evaluate time
    if {[dict get $params precharge_corner] ne [dict get $params evaluate_corner]} {
        error "assigner settings: precharge_corner and evaluate_corner differ, but the study measures both in one deck"
    }
    set runs [dict create]
    foreach {tag key} {score score_corner slow evaluate_corner hot hold_corner} {
        set name [dict get $params $key]
        if {![dict exists $setup corners $name]} {
            error "assigner settings: $key $name is not a corner of the limits"
        }
        dict set runs $tag [dict get $setup corners $name]
    }
    set names [lmap tag {score slow hot} {dict get $runs $tag name}]
    if {[lsort $names] ne [lsort [dict get $params share_corners]]} {
        error "assigner settings: share_corners [dict get $params share_corners] are not the study's corners $names"
    }
    dict set setup runs $runs
    return $setup
}

proc study::deck_list {setup} {
    set runs [dict get $setup runs]
    return [list score [dict get $runs score] {arcs share} \
        slow [dict get $runs slow] {precharge evaluate share} \
        hot [dict get $runs hot] {hold share}]
}

proc study::read_cell {setup cell} {
    variable cells
    if {$cell ni $cells} {
        error "$cell is not one of the study's cells ([join $cells {, }])"
    }
    set root [dict get $setup root]
    return [ks::read_table [file join $root cells $cell.tcl] [dict get $setup template]]
}

proc study::decks {root cell} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set setup [study::setup $root]
    set table [study::read_cell $setup $cell]
    set variants [lmap overrides [study::variants $table] {study::change $table $overrides}]
    set work [file join $root build study sizing $cell]
    ks::write_run_decks $work [study::deck_list $setup] [dict get $setup template] $variants \
        [dict get $setup params] [dict get $setup options]
}

# Slowest evaluate arc of one variant: {name total-ps x-ps}, where x is the part up
# to X at 50%
proc study::slowest_arc {arcs} {
    set slowest {}
    dict for {name pair} $arcs {
        lassign $pair dynamic inverter
        if {$dynamic eq "none" || $inverter eq "none"} {
            error "arc $name never switches"
        }
        set total [expr {$dynamic + $inverter}]
        if {$slowest eq "" || $total > [lindex $slowest 1]} {
            set slowest [list $name $total $dynamic]
        }
    }
    if {$slowest eq ""} {
        error "no evaluate arc"
    }
    return $slowest
}

# Variant indices in every kind of record must run from 0 to count-1, so a log
# left over from another list of variants cannot pass
proc study::check_count {records tag count} {
    dict for {kind list} $records {
        set position [dict get {arc 1 precharge 0 hold 1 evaluate 3 share 0 leak 2} $kind]
        set indices [lsort -unique [lmap record $list {lindex $record $position}]]
        foreach index $indices {
            if {![string is integer -strict $index]} {
                error "ngspice output of $tag: $kind record with variant '$index'"
            }
        }
        set indices [lsort -integer $indices]
        if {[llength $indices] != $count || [lindex $indices 0] != 0 || [lindex $indices end] != $count - 1} {
            error "ngspice output of $tag: $kind records for variants [join $indices {, }], not for 0 to [expr {$count - 1}]"
        }
    }
}

# One row of figures per variant of one cell
proc study::rows {setup table records} {
    variable roles
    variable tags
    set runs [dict get $setup runs]
    set params [dict get $setup params]
    set overrides_list [study::variants $table]
    set count [llength $overrides_list]
    foreach tag $tags {
        if {![dict exists $records $tag]} {
            error "no $tag log"
        }
        study::check_count [dict get $records $tag] $tag $count
    }
    set shares [dict exists $table charge_share]

    set rows {}
    set index 0
    foreach overrides $overrides_list {
        set variant [study::change $table $overrides]
        set row [dict create overrides $overrides cell [dict get $table name]]
        foreach role $roles {
            dict set row $role [study::width $variant $role]
        }
        dict set row devices [dict get $variant devices]
        dict set row hold [ks::hold_lowest [dict get $records hot] $index [dict get $runs hot vdd]]

        set cases {}
        foreach record [ks::variant_records [dict get $records slow] evaluate $index 3] {
            lassign $record temp route late
            set value [ks::ps [ks::measured [lindex $record 4] "evaluate time of variant $index"]]
            if {$value eq "none"} {
                error "variant $index: X never falls to 10% of VDD at $temp C with $late rising last"
            }
            lappend cases [list $temp $route $late $value]
        }
        dict set row cases $cases
        foreach temp [dict get $params evaluate_temps] {
            dict set row evaluate $temp [study::evaluate_at $cases $temp]
        }

        set arcs [ks::arc_delays [dict get $records score] $index]
        dict set row arcs $arcs
        if {[catch {study::slowest_arc $arcs} slowest]} {
            error "variant $index: $slowest"
        }
        lassign $slowest name total dynamic
        dict set row arc_case $name
        dict set row arc $total
        dict set row arc_x $dynamic

        set precharge [ks::precharge_time [dict get $records slow] $index]
        if {$precharge eq "none"} {
            error "variant $index: the precharge arc never switches"
        }
        dict set row precharge_arc $precharge

        set droops [dict create]
        if {$shares} {
            foreach tag $tags {
                dict set droops [dict get $runs $tag name] \
                    [ks::share_droop [dict get $records $tag] $index [dict get $runs $tag vdd]]
            }
        }
        dict set row droop $droops
        lappend rows $row
        incr index
    }
    return $rows
}

# Slowest evaluate case at one temperature
proc study::evaluate_at {cases temp} {
    set worst {}
    foreach case $cases {
        if {[lindex $case 0] == $temp && ($worst eq "" || [lindex $case 3] > $worst)} {
            set worst [lindex $case 3]
        }
    }
    if {$worst eq ""} {
        error "no evaluate case at $temp C"
    }
    return $worst
}

# Words and numbers

proc study::short {cell} {
    regsub {_\d+_fast$} $cell {} base
    return $base
}

proc study::series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc study::count_word {count} {
    set words {1 one 2 two 3 three 4 four 5 five 6 six}
    return [expr {[dict exists $words $count] ? [dict get $words $count] : $count}]
}

proc study::amount {value digits unit} {
    set text [format %.${digits}f $value]
    return [expr {$unit eq "%" ? "$text%" : [string trimright "$text $unit"]}]
}

# Range of values in any order, or one figure where both ends print alike
proc study::span {values digits unit} {
    if {[llength $values] == 0} {
        error "no values to give a range of"
    }
    set sorted [lsort -real $values]
    set low [format %.${digits}f [lindex $sorted 0]]
    set high [format %.${digits}f [lindex $sorted end]]
    if {$low eq $high} {
        return [study::amount $low $digits $unit]
    }
    if {$unit eq "%"} {
        return "$low% to $high%"
    }
    return [string trimright "$low to $high $unit"]
}

# Size of changes, where one that prints as zero is said to be below half a digit
proc study::size {magnitudes digits unit} {
    set high [tcl::mathfunc::max {*}$magnitudes]
    if {[format %.${digits}f $high] == 0} {
        return "less than [study::amount [expr {0.5 * 10.0 ** -$digits}] [expr {$digits + 1}] $unit]"
    }
    return [study::span $magnitudes $digits $unit]
}

proc study::up_to {magnitudes digits unit} {
    set high [tcl::mathfunc::max {*}$magnitudes]
    if {[format %.${digits}f $high] == 0} {
        return [study::size $magnitudes $digits $unit]
    }
    return "up to [study::amount $high $digits $unit]"
}

# Signed changes as words. grows and shrinks are phrases with %s where the size goes,
# such as "adds %s to the arc" and "takes %s off the arc".
proc study::moved {deltas digits unit grows shrinks} {
    if {[llength $deltas] == 0} {
        error "no changes to describe"
    }
    set up {}
    set down {}
    foreach delta $deltas {
        if {$delta < 0} {
            lappend down [expr {-$delta}]
        } else {
            lappend up $delta
        }
    }
    if {[llength $down] == 0} {
        return [format $grows [study::size $up $digits $unit]]
    }
    if {[llength $up] == 0} {
        return [format $shrinks [study::size $down $digits $unit]]
    }
    return "[format $grows [study::up_to $up $digits $unit]] or [format $shrinks [study::up_to $down $digits $unit]]"
}

# Signed changes of several cells, pairs {cell delta}; the direction is named once
# when every cell moves the same way
proc study::moved_per_cell {pairs digits unit grows shrinks} {
    set signs [lsort -unique [lmap pair $pairs {expr {[lindex $pair 1] < 0}}]]
    set items {}
    foreach pair $pairs {
        lassign $pair cell delta
        set text "[study::size [list [expr {abs($delta)}]] $digits $unit] in [study::short $cell]"
        if {[llength $signs] > 1} {
            set text [format [expr {$delta < 0 ? $shrinks : $grows}] $text]
        }
        lappend items $text
    }
    set text [study::series $items]
    if {[llength $signs] == 1} {
        set text [format [expr {$signs ? $shrinks : $grows}] $text]
    }
    return $text
}

# "284 ps in dom_and2, 291 ps in dom_or2 and 322 ps in dom_ao21"
proc study::per_cell {pairs digits unit} {
    return [study::series [lmap pair $pairs {
        string cat [study::amount [lindex $pair 1] $digits $unit] " in " [study::short [lindex $pair 0]]
    }]]
}

# Rows

proc study::row {rows overrides} {
    foreach row $rows {
        if {[dict get $row overrides] eq $overrides} {
            return $row
        }
    }
    error "no row for [expr {$overrides eq {} ? {the table's widths} : $overrides}]"
}

# Rows of one role's sweep, the table's own widths among them, narrowest first
proc study::sweep_rows {rows role} {
    set found {}
    foreach row $rows {
        set overrides [dict get $row overrides]
        if {$overrides eq {} || ([llength $overrides] == 2 && [lindex $overrides 0] eq $role)} {
            lappend found [list [dict get $row $role] $row]
        }
    }
    if {[llength $found] < 2} {
        error "no sweep of $role"
    }
    return [lmap pair [lsort -real -index 0 $found] {lindex $pair 1}]
}

proc study::is_reference {row} {
    variable reference
    return [expr {[dict get $row overrides] eq $reference}]
}

proc study::worst_evaluate {row} {
    return [tcl::mathfunc::max {*}[dict values [dict get $row evaluate]]]
}

# Temperature at which every row given evaluates most slowly, or "" where they differ
proc study::margin_temp {rows} {
    if {[llength $rows] == 0} {
        error "no rows to find the slower temperature of"
    }
    set found {}
    foreach row $rows {
        set slowest {}
        dict for {temp value} [dict get $row evaluate] {
            if {$slowest eq "" || $value > [dict get $row evaluate $slowest]} {
                set slowest $temp
            }
        }
        if {$found eq ""} {
            set found $slowest
        } elseif {$found ne $slowest} {
            return ""
        }
    }
    return $found
}

# Evaluate figure that sets the margin: at the margin temperature, or the slowest over
# every temperature where the cells disagree on it
proc study::margin_value {row temp} {
    return [expr {$temp eq "" ? [study::worst_evaluate $row] : [dict get $row evaluate $temp]}]
}

# Arcs within print precision (0.1 ps) of the slowest one
proc study::ties {arcs name} {
    set slowest [format %.1f [tcl::mathop::+ {*}[dict get $arcs $name]]]
    set ties {}
    dict for {other pair} $arcs {
        if {$other ne $name && [format %.1f [tcl::mathop::+ {*}$pair]] eq $slowest} {
            lappend ties $other
        }
    }
    return $ties
}

# Slowest evaluate case at one temperature: {route late ps}
proc study::weakest_case {cases temp} {
    set weakest {}
    foreach case $cases {
        lassign $case at route late value
        if {$at == $temp && ($weakest eq "" || $value > [lindex $weakest 2])} {
            set weakest [list $route $late $value]
        }
    }
    if {$weakest eq ""} {
        error "no evaluate case at $temp C"
    }
    return $weakest
}

# Pull-down devices of one path in order from X down
proc study::stack {table route} {
    set pins [split $route +]
    set devices {}
    dict for {device info} [dict get $table devices] {
        if {[dict get $info role] eq "pulldown" && [dict get $info g] in $pins} {
            lappend devices $device
        }
    }
    set node X
    set order {}
    while {[llength $order] < [llength $devices]} {
        set next {}
        foreach device $devices {
            if {$device in $order} continue
            set info [dict get $table devices $device]
            if {[dict get $info d] eq $node} {
                set next [list $device [dict get $info s]]
            } elseif {[dict get $info s] eq $node} {
                set next [list $device [dict get $info d]]
            }
        }
        if {$next eq ""} {
            error "[dict get $table name]: path $route does not reach X through its pull-downs"
        }
        lappend order [lindex $next 0]
        set node [lindex $next 1]
    }
    return $order
}

proc study::gate {table device} {
    return [dict get $table devices $device g]
}

# Name of a row's change: "0.63" for a role sweep, "B1 0.63, A1 and A2 0.84" where
# the pull-downs differ
proc study::pulldown_label {row table} {
    set pulldown [dict get $row pulldown]
    if {![string match */* $pulldown]} {
        return $pulldown
    }
    set groups [dict create]
    dict for {device info} [dict get $row devices] {
        if {[dict get $info role] eq "pulldown"} {
            dict lappend groups [dict get $info w] [study::gate $table $device]
        }
    }
    set parts {}
    dict for {w pins} $groups {
        lappend parts "[study::series [lsort -dictionary $pins]] $w"
    }
    return [join $parts ", "]
}

# One chosen width per role, the same in every cell
proc study::common {data role} {
    set widths [lsort -unique [lmap cell [dict get $data cells] {
        dict get [study::row [dict get $data rows $cell] {}] $role
    }]]
    if {[llength $widths] != 1} {
        error "the cells take different $role widths ([join $widths {, }]), and the page is written for one"
    }
    return [lindex $widths 0]
}

proc study::chosen_rows {data} {
    return [lmap cell [dict get $data cells] {study::row [dict get $data rows $cell] {}}]
}

proc study::sharing_cells {data} {
    set found {}
    foreach cell [dict get $data cells] {
        if {[dict exists [dict get $data tables $cell] charge_share]} {
            lappend found $cell
        }
    }
    return $found
}

proc study::corner {data tag} {
    return [dict get $data setup runs $tag name]
}

proc study::process {data tag} {
    return [dict get $data setup runs $tag process]
}

proc study::bound_ps {data} {
    return [expr {[dict get $data setup params precharge_bound_ns] * 1000.0}]
}

# Limit checks

# Every limit that a row breaks, as words
proc study::failures {data row} {
    set limits [dict get $data setup limits]
    set failures {}
    set hold_min [dict get $limits keeper_hold min]
    if {[dict get $row hold] < $hold_min} {
        lappend failures "keeper_hold ([format %.3f [dict get $row hold]]% against at least $hold_min%)"
    }
    set evaluate_max [dict get $limits evaluate max]
    dict for {temp value} [dict get $row evaluate] {
        if {$value > $evaluate_max} {
            lappend failures "evaluate at $temp C ([format %.1f $value] ps against at most $evaluate_max ps)"
        }
    }
    set bound [study::bound_ps $data]
    if {[dict get $row precharge_arc] > $bound} {
        lappend failures "the precharge bound ([format %.1f [dict get $row precharge_arc]] ps against at most [format %.0f $bound] ps)"
    }
    set share_max [dict get $limits charge_share max]
    dict for {corner value} [dict get $row droop] {
        if {$value > $share_max} {
            lappend failures "charge_share at $corner ([format %.1f $value]% against at most $share_max%)"
        }
    }
    return $failures
}

proc study::verdict {data} {
    set broken {}
    foreach cell [dict get $data cells] {
        set failures [study::failures $data [study::row [dict get $data rows $cell] {}]]
        if {[llength $failures] > 0} {
            lappend broken "[study::short $cell] breaks [study::series $failures]"
        }
    }
    if {[llength [study::sharing_cells $data]] == 0} {
        error "no cell has a charge-sharing sequence, so charge_share cannot be judged"
    }
    if {[llength $broken] == 0} {
        set sharing [lmap cell [study::sharing_cells $data] {study::short $cell}]
        return "With these widths every cell meets the specification's keeper_hold and evaluate limits and the precharge bound, and [study::series $sharing] [expr {[llength $sharing] > 1 ? "meet" : "meets"}] charge_share."
    }
    return "With these widths [join $broken {, and }]."
}

# Design

proc study::design {data} {
    variable roles
    set labels {precharge precharge keeper keeper footer footer pulldown pull-down out_p "output pfet" out_n "output nfet"}
    set cells [dict get $data cells]
    set lines [list "# Sizing of the fast domino cells" ""]
    set lengths {}
    foreach cell $cells {
        dict for {device info} [dict get $data tables $cell devices] {
            lappend lengths [dict get $info l]
        }
    }
    set lengths [lsort -unique -real $lengths]
    set length_text [expr {[llength $lengths] == 1 ? "Every device is [lindex $lengths 0] um long." : "Device lengths are [study::series $lengths] um."}]
    lappend lines "Each fast domino cell is a footed dynamic stage followed by a skewed output inverter. The precharge pfet pulls the dynamic node X to VPWR while CLK is low. When CLK rises the footer nfet connects the pull-down network to VGND, and X falls if the inputs complete a path. The keeper pfet, gated by the output Y, holds X high against leakage while no path conducts. The inverter drives Y from X. $length_text" ""
    lappend lines "This study chose the widths of [study::series $cells]. The [study::count_word [llength $cells]] cells take the same widths." ""

    lappend lines "| device | role | model | W (um) |" "|---|---|---|---|"
    foreach role $roles {
        set devices {}
        set models {}
        foreach cell $cells {
            set found {}
            dict for {device info} [dict get $data tables $cell devices] {
                if {[dict get $info role] eq $role} {
                    lappend found $device
                    regsub {^sky130_fd_pr__} [dict get $info device] {} model
                    lappend models $model
                }
            }
            foreach device [lsort -dictionary $found] {
                if {$device ni $devices} {
                    lappend devices $device
                }
            }
        }
        lappend lines "| [join $devices {, }] | [dict get $labels $role] | [join [lsort -unique $models] {, }] | [study::common $data $role] |"
    }
    lappend lines "" [study::verdict $data] ""
    return $lines
}

proc study::summary {data} {
    set limits [dict get $data setup limits]
    set temps [dict get $data setup params evaluate_temps]
    set slow [study::process $data slow]
    set droops [join [lmap tag {score slow hot} {study::process $data $tag}] ", "]
    set header "| cell | keeper hold at [study::process $data hot] (% of VDD) |"
    foreach temp $temps {
        append header " evaluate at $slow, $temp C (ps) |"
    }
    append header " slowest evaluate arc at [study::process $data score] (ps) | precharge arc at $slow (ps) | droop at $droops (% of VDD) |"
    set lines [list $header "|[string repeat ---| [expr {5 + [llength $temps]}]]"]
    foreach cell [dict get $data cells] {
        set row [study::row [dict get $data rows $cell] {}]
        set line "| $cell | [format %.3f [dict get $row hold]] |"
        foreach temp $temps {
            append line " [format %.0f [dict get $row evaluate $temp]] |"
        }
        set droop [join [lmap value [dict values [dict get $row droop]] {format %.1f $value}] ", "]
        append line " [format %.1f [dict get $row arc]] | [format %.0f [dict get $row precharge_arc]] |[expr {$droop eq "" ? "" : " $droop"}] |"
        lappend lines $line
    }
    set line "| limit | at least [dict get $limits keeper_hold min] |"
    foreach temp $temps {
        append line " at most [dict get $limits evaluate max] |"
    }
    append line " | at most [format %.0f [study::bound_ps $data]] | at most [dict get $limits charge_share max] |"
    lappend lines $line ""
    return $lines
}

# Method

# Widest nfet and pfet that the sweep draws in any cell
proc study::widest {data} {
    variable sweep
    variable extra
    set widest [dict create nfet 0 pfet 0]
    foreach cell [dict get $data cells] {
        set moves {}
        dict for {role widths} $sweep {
            foreach w $widths {
                lappend moves $role $w
            }
        }
        if {[dict exists $extra $cell]} {
            foreach overrides [dict get $extra $cell] {
                lappend moves {*}$overrides
            }
        }
        dict for {device info} [dict get $data tables $cell devices] {
            lappend moves $device [dict get $info w]
        }
        foreach {key w} $moves {
            dict for {device info} [dict get $data tables $cell devices] {
                if {$device ne $key && [dict get $info role] ne $key} continue
                set kind [expr {[string match *nfet* [dict get $info device]] ? "nfet" : "pfet"}]
                if {$w > [dict get $widest $kind]} {
                    dict set widest $kind $w
                }
            }
        }
    }
    return $widest
}

proc study::method {data note} {
    set params [dict get $data setup params]
    set options [dict get $data setup options]
    set temps [dict get $params evaluate_temps]
    set widest [study::widest $data]
    set sharing [lmap cell [study::sharing_cells $data] {study::short $cell}]
    set score [study::corner $data score]
    set slow [study::corner $data slow]
    set hot [study::corner $data hot]
    set lines [list "## Method" ""]
    lappend lines "Every figure comes from $note. The study has no benches of its own. It writes the Vth assigner's decks with `ks::assign_deck`, takes the assigner's settings, and reads the results with the assigner's own procedures, so its figures are measured the same way as the assigner's. Each cell gets three decks, one at $score, one at $slow and one at $hot, and make runs each deck as a target of its own." ""
    lappend lines "The figures are from schematic-level netlists. `ks::variant_subckt` writes each variant from its cell table with the source and drain areas and perimeters that the generator will draw, but there is no wiring capacitance or resistance, so the extracted cells will be somewhat slower. Each deck includes one corner section of the kit's combined models through `ks::model_lines` and sets the signoff SPICE options (`$options`). One deck holds every variant of one cell side by side at one corner, each variant with its own supplies and load, and each deck has its own folder under `build/study/sizing/` named by cell and run (score, slow or hot)." ""
    lappend lines "Each variant changes one width of the chosen set, and the tables below name it by that change. One more step past the widest nfet ([dict get $widest nfet] um) or pfet ([dict get $widest pfet] um) in the sweep would bring a gate's poly end cap into the specification's poly keep-out at the cell's top or bottom edge. One more variant moves the keeper's gate from Y to CLK, which turns the keeper off while evaluating. It is a reference for what the keeper does and not a candidate." ""
    lappend lines "| figure | bench | where |" "|---|---|---|"
    lappend lines "| keeper hold | X precharged, then CLK high for [dict get $params hold_us] us with the inputs held. Lowest X over every input state that leaves X high. | $hot |"
    lappend lines "| evaluate | CLK high, the rest of one single pull-down path high, then its last input rises. From the input at 50% to X at 10% of VDD, slowest over every path and every last input. | $slow at [study::series [lmap temp $temps {string cat $temp " C"}]] |"
    lappend lines "| evaluate arc | CLK rising in every input state that makes Y high, and with CLK high each input rising in every state of the other inputs where it alone makes Y high. From the input at 50% to Y at 50%, slowest arc. | $score |"
    lappend lines "| precharge arc | CLK falling after X has evaluated with every data input high. From CLK at 50% to Y at 50%. | $slow |"
    lappend lines "| droop | [study::series $sharing] only, described in its section below | [study::series [list $score $slow $hot]] |" ""

    set slowest {}
    foreach cell [dict get $data cells] {
        set row [study::row [dict get $data rows $cell] {}]
        set text "[dict get $row arc_case] in [study::short $cell]"
        set ties [study::ties [dict get $row arcs] [dict get $row arc_case]]
        if {[llength $ties] > 0} {
            append text " ([study::series $ties] [expr {[llength $ties] > 1 ? "tie" : "ties"}] with it)"
        }
        lappend slowest $text
    }
    lappend lines "An arc is named by its rising input followed by the data inputs held high, so B_A in dom_and2 is B rising while A is high. With the chosen widths the slowest evaluate arc is [study::series $slowest]. The evaluate arc is split at X falling through 50%, and the output inverter table below gives the part from the input to X apart." ""
    lappend lines "Inputs are straight ramps with a 20% to 80% time of [dict get $params slew_ns] ns, successive input edges are [dict get $params edge_ns] ns apart, and Y carries [dict get $params load_ff] fF in every bench. The limits are the specification's dynamic margins, and the [format %g [dict get $params precharge_bound_ns]] ns bound on the precharge arc at [study::process $data slow] comes from the specification (section Vth assignment)." ""
    return $lines
}

# Keeper

# Steps of one role's sweep in one cell: a figure's change from each width to the next
proc study::steps {rows role script} {
    set values [lmap row [study::sweep_rows $rows $role] {apply [list row $script] $row}]
    set deltas {}
    foreach before [lrange $values 0 end-1] after [lrange $values 1 end] {
        lappend deltas [expr {$after - $before}]
    }
    return $deltas
}

proc study::width_steps {data role} {
    set steps {}
    foreach cell [dict get $data cells] {
        lappend steps {*}[study::steps [dict get $data rows $cell] $role "dict get \$row $role"]
    }
    return [lsort -unique [lmap step $steps {format %.2f $step}]]
}

proc study::ngspice_reltol {options} {
    if {[regexp {reltol=(\S+)} $options -> value]} {
        if {![string is double -strict $value]} {
            error "spice options: reltol $value is not a number"
        }
        return $value
    }
    return 0.001
}

proc study::keeper_hold_text {data} {
    set cells [dict get $data cells]
    set limits [dict get $data setup limits]
    set hot [dict get $data setup runs hot]
    set keeper [study::common $data keeper]
    set lengths {}
    foreach cell $cells {
        dict for {device info} [dict get $data tables $cell devices] {
            if {[dict get $info role] eq "keeper"} {
                lappend lengths [dict get $info l]
            }
        }
    }
    set length [join [lsort -unique -real $lengths] /]
    set w_min [dict get $data setup template w_min]
    set text "The keeper is $keeper/$length"
    append text [expr {$keeper == $w_min ? ", the smallest W that the template allows." : "."}]

    set chosen [study::chosen_rows $data]
    set lowest [tcl::mathfunc::min {*}[lmap row $chosen {dict get $row hold}]]
    append text " With it the lowest X over every held-high state of the [study::count_word [llength $cells]] cells, after [dict get $data setup params hold_us] us at [dict get $hot name], is [format %.3f $lowest]% of VDD."

    set candidates {}
    set references {}
    foreach cell $cells {
        foreach row [dict get $data rows $cell] {
            if {[study::is_reference $row]} {
                lappend references [dict get $row hold]
            } else {
                lappend candidates [dict get $row hold]
            }
        }
    }
    set low [tcl::mathfunc::min {*}$candidates]
    set high [tcl::mathfunc::max {*}$candidates]
    set vdd [dict get $hot vdd]
    set spread [expr {($high - $low) / 100.0 * $vdd * 1000.0}]
    set reltol [study::ngspice_reltol [dict get $data setup options]]
    set tolerance [expr {$reltol * $vdd * 1000.0}]
    append text " Over every candidate variant it lies between [format %.3f $low]% and [format %.3f $high]% of VDD, [format %.3f $spread] mV apart at [format %.2f $vdd] V."
    if {$spread < $tolerance} {
        append text " That is below ngspice's relative tolerance of [format %.3g [expr {$reltol * 100}]]% ([format %.3g $tolerance] mV here), so a wider keeper adds nothing that the hold bench can see."
    } else {
        append text " That is more than ngspice's relative tolerance of [format %.3g [expr {$reltol * 100}]]% ([format %.3g $tolerance] mV here), and the table below gives each keeper's figure."
    }

    set hold_min [dict get $limits keeper_hold min]
    set low [format %.1f [tcl::mathfunc::min {*}$references]]
    set high [format %.1f [tcl::mathfunc::max {*}$references]]
    set falls [expr {$low eq $high ? "$low%" : "between $low% and $high%"}]
    append text " With the keeper's gate on CLK, so that it is off while evaluating, X falls to $falls of VDD"
    if {[tcl::mathfunc::max {*}$references] < $hold_min} {
        append text ", under the $hold_min% limit, so leakage at this corner is real and the keeper is what stops it."
    } else {
        append text ", which still meets the $hold_min% limit, so at this corner leakage alone does not need the keeper."
    }
    return $text
}

proc study::keeper_evaluate_text {data} {
    set cells [dict get $data cells]
    set limit [dict get $data setup limits evaluate max]
    set slow [dict get $data setup runs slow]
    set temps [dict get $data setup params evaluate_temps]

    set worst {}
    foreach cell $cells {
        set value [study::worst_evaluate [study::row [dict get $data rows $cell] {}]]
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $cell $value]
        }
    }
    lassign $worst worst_cell worst_value
    set text "The weakest path of the chosen widths, in [study::short $worst_cell], reaches 10% of VDD within [format %.0f $worst_value] ps at [dict get $slow name]"
    if {$worst_value <= $limit} {
        append text ", [format %.0f [expr {100.0 * $worst_value / $limit}]]% of the $limit ps limit."
    } else {
        append text ", past the $limit ps limit."
    }

    set deltas {}
    foreach cell $cells {
        lappend deltas {*}[study::steps [dict get $data rows $cell] keeper {study::worst_evaluate $row}]
    }
    set steps [study::width_steps $data keeper]
    set each [expr {[llength $steps] == 1 ? "Each further [expr {double([lindex $steps 0])}] um of keeper" : "Each further step of keeper width"}]
    append text " $each [study::moved $deltas 1 ps {adds %s to that figure} {takes %s off that figure}]."

    set every_row {}
    foreach cell $cells {
        foreach row [dict get $data rows $cell] {
            lappend every_row $row
        }
    }
    set vdd [format %.2f [dict get $slow vdd]]
    set margin [study::margin_temp $every_row]
    set chosen_margin [study::margin_temp [study::chosen_rows $data]]
    if {$margin ne ""} {
        set others [lsearch -all -inline -not -exact $temps $margin]
        append text " At $vdd V every variant evaluates more slowly at $margin C than at [study::series [lmap temp $others {string cat $temp " C"}]], so $margin C sets the margin."
    } elseif {$chosen_margin ne ""} {
        append text " At $vdd V the chosen widths evaluate most slowly at $chosen_margin C in every cell, though not every variant does."
    } else {
        append text " At $vdd V the slower temperature differs between the cells, so the tables give both."
    }

    set temp $chosen_margin
    set clauses {}
    set singles {}
    foreach cell $cells {
        set table [dict get $data tables $cell]
        set row [study::row [dict get $data rows $cell] {}]
        set at [expr {$temp eq "" ? [study::margin_temp [list $row]] : $temp}]
        lassign [study::weakest_case [dict get $row cases] $at] route late
        set order [study::stack $table $route]
        if {[llength $order] == 1} {
            lappend clauses "the single device on $late in [study::short $cell]"
        } else {
            set pins [lmap device $order {study::gate $table $device}]
            set position [lsearch -exact $pins $late]
            set where [expr {$position == [llength $pins] - 1 ? "bottom" : ($position == 0 ? "top" : "inner")}]
            lappend clauses "the [join $pins -] stack with its $where input $late rising last in [study::short $cell]"
        }
        set routes [lsort -unique [lmap case [dict get $row cases] {lindex $case 1}]]
        if {[lsearch -glob $routes *+*] < 0} {
            set values [lmap case [dict get $row cases] {expr {[lindex $case 0] == $at ? [lindex $case 3] : [continue]}}]
            set apart [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
            lappend singles [list $cell $apart $at]
        }
    }
    append text " The weakest path[expr {$temp eq "" ? "" : " at $temp C"}] is [study::series $clauses]."
    foreach single $singles {
        lassign $single cell apart at
        set gap [expr {[format %.1f $apart] == 0 ? "less than 0.1 ps" : "[format %.1f $apart] ps"}]
        append text " In [study::short $cell] every path is a single device, and the paths at $at C are $gap apart."
    }
    return $text
}

proc study::keeper {data} {
    set temps [dict get $data setup params evaluate_temps]
    set hot [study::process $data hot]
    set slow [study::process $data slow]
    set lines [list "## Keeper against pull-down" "" [study::keeper_hold_text $data] "" [study::keeper_evaluate_text $data] ""]
    set header "| cell | keeper | hold at $hot (% of VDD) |"
    foreach temp $temps {
        append header " evaluate at $slow, $temp C (ps) |"
    }
    append header " slowest evaluate arc at [study::process $data score] (ps) |"
    lappend lines $header "|[string repeat ---| [expr {4 + [llength $temps]}]]"
    foreach cell [dict get $data cells] {
        set rows [dict get $data rows $cell]
        variable reference
        foreach row [concat [list [study::row $rows $reference]] [study::sweep_rows $rows keeper]] {
            set keeper [expr {[study::is_reference $row] ? "gate on CLK" : [dict get $row keeper]}]
            set line "| $cell | $keeper | [format %.3f [dict get $row hold]] |"
            foreach temp $temps {
                append line " [format %.0f [dict get $row evaluate $temp]] |"
            }
            append line " [format %.1f [dict get $row arc]] |"
            lappend lines $line
        }
    }
    lappend lines ""
    return $lines
}

# Output inverter

# Pairs {cell delta} of one figure between the chosen row and another
proc study::deltas {data overrides script} {
    set pairs {}
    foreach cell [dict get $data cells] {
        set rows [dict get $data rows $cell]
        set before [apply [list row $script] [study::row $rows {}]]
        set after [apply [list row $script] [study::row $rows $overrides]]
        lappend pairs [list $cell [expr {$after - $before}]]
    }
    return $pairs
}

proc study::values {pairs} {
    return [lmap pair $pairs {lindex $pair 1}]
}

proc study::precharge_slack_text {data} {
    set bound [study::bound_ps $data]
    set slacks [lmap row [study::chosen_rows $data] {expr {$bound - [dict get $row precharge_arc]}}]
    set least [tcl::mathfunc::min {*}$slacks]
    if {$least >= 0} {
        return "The precharge arc of the chosen widths already meets its [format %g [dict get $data setup params precharge_bound_ns]] ns bound by at least [format %.0f $least] ps."
    }
    return "The precharge arc of the chosen widths misses its [format %g [dict get $data setup params precharge_bound_ns]] ns bound by up to [format %.0f [expr {-$least}]] ps."
}

proc study::out_n_text {data} {
    set out_n [study::common $data out_n]
    set wider [lindex [lsearch -all -inline -not -exact [dict get $study::sweep out_n] $out_n] end]
    set overrides [list out_n $wider]
    set arcs [study::values [study::deltas $data $overrides {dict get $row arc}]]
    set precharges [study::values [study::deltas $data $overrides {dict get $row precharge_arc}]]
    set text "Y rises through the output pfet on every evaluate arc, so the pfet is the wide device. The nfet only pulls Y down during precharge, and we keep it at $out_n um."
    append text " At $wider um it would [study::moved $precharges 0 ps {add %s to the precharge arc} {cut the precharge arc by %s}] and [study::moved $arcs 1 ps {add %s to the evaluate arc through the extra gate load on X} {take %s off the evaluate arc}]."
    append text " [study::precharge_slack_text $data]"
    return $text
}

proc study::out_p_text {data} {
    set cells [dict get $data cells]
    set out_p [study::common $data out_p]
    set out_n [study::common $data out_n]
    set gains {}
    set x_growth {}
    set precharge_growth {}
    set shrinking 1
    foreach cell $cells {
        set rows [dict get $data rows $cell]
        set cell_gains [lmap delta [study::steps $rows out_p {dict get $row arc}] {expr {-$delta}}]
        foreach gain $cell_gains index [lsearch -all [lrepeat [llength $cell_gains] x] x] {
            dict lappend gains $index $gain
        }
        foreach before [lrange $cell_gains 0 end-1] after [lrange $cell_gains 1 end] {
            if {$after >= $before} {
                set shrinking 0
            }
        }
        lappend x_growth {*}[study::steps $rows out_p {dict get $row arc_x}]
        lappend precharge_growth {*}[study::steps $rows out_p {dict get $row precharge_arc}]
    }
    set widths [lmap row [study::sweep_rows [dict get $data rows [lindex $cells 0]] out_p] {dict get $row out_p}]
    set steps [study::width_steps $data out_p]
    set step_text [expr {[llength $steps] == 1 ? "steps of [expr {double([lindex $steps 0])}] um" : "steps"}]

    set text "A wider pfet speeds the rise of Y but loads X. Each step [study::moved $x_growth 1 ps {adds %s to the part of the arc up to X at 50%%} {takes %s off the part of the arc up to X at 50%%}]"
    set all_gains [concat {*}[dict values $gains]]
    if {$shrinking && [tcl::mathfunc::min {*}$all_gains] > 0} {
        append text ", and the whole arc gains less at each step."
    } else {
        append text "."
    }
    set step_spans [lmap index [dict keys $gains] {study::span [dict get $gains $index] 1 ""}]
    if {[tcl::mathfunc::min {*}$all_gains] > 0} {
        append text " From [lindex $widths 0] um the $step_text cut the whole arc by [join $step_spans {, then }] ps"
    } else {
        set step_spans [lmap index [dict keys $gains] {study::span [lmap gain [dict get $gains $index] {expr {-$gain}}] 1 ""}]
        append text " From [lindex $widths 0] um the $step_text change the whole arc by [join $step_spans {, then }] ps"
    }
    append text ", and each step [study::moved $precharge_growth 0 ps {adds %s to the precharge arc} {takes %s off the precharge arc}]."

    append text " We chose $out_p um, [format %.3g [expr {$out_p / $out_n}]] times the nfet width."
    set position [lsearch -exact $widths $out_p]
    if {$position < [llength $widths] - 1} {
        set next [lindex $widths $position+1]
        set next_gains [dict get $gains $position]
        set chosen_arcs [lmap row [study::chosen_rows $data] {dict get $row arc}]
        set percents [lmap gain $next_gains arc $chosen_arcs {expr {100.0 * $gain / $arc}}]
        set next_precharge [study::values [study::deltas $data [list out_p $next] {dict get $row precharge_arc}]]
        append text " The next step, to $next um, would [study::moved [lmap gain $next_gains {expr {-$gain}}] 1 ps {slow the arc by %s} {cut the arc by a further %s}]"
        if {[tcl::mathfunc::min {*}$next_gains] > 0} {
            append text " ([study::span $percents 1 %] of the arc)"
        }
        append text " for [format %.0f [expr {100.0 * ($next - $out_p) / $out_p}]]% more pfet width and [study::moved $next_precharge 0 ps {%s more on the precharge arc} {%s less on the precharge arc}]."
    }
    return $text
}

proc study::precharge_text {data} {
    set precharge [study::common $data precharge]
    set wider [lindex [lsearch -all -inline -not -exact [dict get $study::sweep precharge] $precharge] end]
    set overrides [list precharge $wider]
    set precharges [study::values [study::deltas $data $overrides {dict get $row precharge_arc}]]
    set arcs [study::values [study::deltas $data $overrides {dict get $row arc}]]
    return "We keep the precharge pfet at $precharge um for the same reason as the output nfet. At $wider um it would [study::moved $precharges 0 ps {add %s to the precharge arc} {cut the precharge arc by %s}], [study::moved $arcs 1 ps {slow the evaluate arc by %s} {speed the evaluate arc by %s}] and add gate load to CLK."
}

proc study::inverter {data} {
    set lines [list "## Output inverter skew" "" [study::out_n_text $data] "" [study::out_p_text $data] "" [study::precharge_text $data] ""]
    lappend lines "| cell | output pfet | output nfet | evaluate arc at [study::process $data score] (ps) | input to X at 50% (ps) | precharge arc at [study::process $data slow] (ps) |" "|---|---|---|---|---|---|"
    foreach cell [dict get $data cells] {
        set rows [dict get $data rows $cell]
        set chosen [study::row $rows {}]
        set shown [study::sweep_rows $rows out_p]
        foreach row [study::sweep_rows $rows out_n] {
            if {[dict get $row overrides] ne {}} {
                lappend shown $row
            }
        }
        foreach row $shown {
            lappend lines "| $cell | [dict get $row out_p] | [dict get $row out_n] | [format %.1f [dict get $row arc]] | [format %.1f [dict get $row arc_x]] | [format %.0f [dict get $row precharge_arc]] |"
        }
    }
    set precharge [study::common $data precharge]
    set wider [lindex [lsearch -all -inline -not -exact [dict get $study::sweep precharge] $precharge] end]
    set pairs [lmap cell [dict get $data cells] {
        list $cell [dict get [study::row [dict get $data rows $cell] [list precharge $wider]] precharge_arc]
    }]
    lappend lines "" "With the precharge pfet at $wider um the precharge arc at [study::process $data slow] takes [study::per_cell $pairs 0 ps]." ""
    return $lines
}

# Footer and pull-downs

proc study::droop_change {before after corner} {
    set verb [expr {$after > $before ? "rises" : ($after < $before ? "falls" : "stays")}]
    if {$verb eq "stays"} {
        return "the droop at $corner stays at [format %.1f $before]%"
    }
    return "the droop at $corner $verb from [format %.1f $before]% to [format %.1f $after]%"
}

# Corner tag where a row droops most
proc study::droop_corner {data row} {
    set worst {}
    foreach tag {score slow hot} {
        set value [dict get $row droop [study::corner $data $tag]]
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $tag $value]
        }
    }
    return [lindex $worst 0]
}

proc study::margin_label {data} {
    set temp [study::margin_temp [study::chosen_rows $data]]
    return [expr {$temp eq "" ? "at [study::process $data slow]" : "at [study::process $data slow] and $temp C"}]
}

proc study::footer_text {data} {
    set footer [study::common $data footer]
    set widths [lmap row [study::sweep_rows [dict get $data rows [lindex [dict get $data cells] 0]] footer] {dict get $row footer}]
    set position [lsearch -exact $widths $footer]
    set text "The footer carries the current of every path, and its gate loads only CLK, so it is the cheapest place to buy evaluate speed."
    if {$position > 0} {
        set narrower [lindex $widths $position-1]
        set temp [study::margin_temp [study::chosen_rows $data]]
        set overrides [list footer $narrower]
        set arc "the slowest evaluate arc at [study::process $data score]"
        set path "the weakest path [study::margin_label $data]"

        # Changes run from the chosen footer to the narrower one, so a rise is what widening saves
        set arcs [study::deltas $data $overrides {dict get $row arc}]
        set paths [study::values [study::deltas $data $overrides "study::margin_value \$row [list $temp]"]]
        set precharges [study::values [study::deltas $data $overrides {dict get $row precharge_arc}]]
        append text " Going from $narrower to $footer um [study::moved_per_cell $arcs 1 ps "cuts $arc by %s" "slows $arc by %s"]"
        append text ", [study::moved $paths 1 ps "cuts $path by %s" "slows $path by %s"]"
        append text " and [study::moved $precharges 1 ps {takes %s off the precharge arc} {adds %s to the precharge arc}]."
    }
    set widest [dict get [study::widest $data] nfet]
    if {$footer == $widest && [llength $widths] > 1} {
        set step [expr {[lindex $widths end] - [lindex $widths end-1]}]
        append text " A footer of [format %.2f [expr {$footer + $step}]] um would bring its poly end cap into the poly keep-out at the bottom edge."
    }
    return $text
}

# Gate width change of the devices a row moves, in % of the chosen width
proc study::gate_growth {table row} {
    set changes {}
    dict for {device info} [dict get $row devices] {
        set before [dict get $table devices $device w]
        if {[dict get $info w] != $before} {
            lappend changes [expr {100.0 * ([dict get $info w] - $before) / $before}]
        }
    }
    return $changes
}

proc study::changed_pins {table row} {
    set pins {}
    dict for {device info} [dict get $row devices] {
        if {[dict get $info w] != [dict get $table devices $device w] && [dict get $info role] eq "pulldown"} {
            lappend pins [study::gate $table $device]
        }
    }
    return [lsort -dictionary $pins]
}

proc study::pulldown_text {data} {
    set cells [dict get $data cells]
    set pulldown [study::common $data pulldown]
    set widths [lmap row [study::sweep_rows [dict get $data rows [lindex $cells 0]] pulldown] {dict get $row pulldown}]
    set position [lsearch -exact $widths $pulldown]
    set score [study::process $data score]
    set text "We keep the pull-downs at $pulldown um."
    if {$position > 0} {
        set narrower [lindex $widths $position-1]
        set arcs [study::values [study::deltas $data [list pulldown $narrower] {dict get $row arc}]]
        append text " At $narrower um they would [study::moved $arcs 1 ps "add %s to the slowest evaluate arc at $score" "take %s off the slowest evaluate arc at $score"]."
    }
    if {$position < [llength $widths] - 1} {
        set wider [lindex $widths $position+1]
        set overrides [list pulldown $wider]
        set arcs [study::deltas $data $overrides {dict get $row arc}]
        set precharges [study::values [study::deltas $data $overrides {dict get $row precharge_arc}]]
        set growth [study::gate_growth [dict get $data tables [lindex $cells 0]] [study::row [dict get $data rows [lindex $cells 0]] $overrides]]
        append text " At $wider um they load X and the data inputs, and the arc [study::moved_per_cell $arcs 1 ps {grows by %s} {shrinks by %s}]."
        append text " At the same time the precharge arc [study::moved $precharges 0 ps {grows by %s} {shrinks by %s}], the gate width on each data input [study::moved $growth 0 % {grows by %s} {shrinks by %s}]"
        set droops {}
        foreach cell [study::sharing_cells $data] {
            set rows [dict get $data rows $cell]
            set chosen [study::row $rows {}]
            set corner [study::corner $data [study::droop_corner $data $chosen]]
            set process [dict get $data setup corners $corner process]
            regsub {^the droop} [study::droop_change [dict get $chosen droop $corner] [dict get [study::row $rows $overrides] droop $corner] $process] "the droop of [study::short $cell]" change
            lappend droops $change
        }
        if {[llength $droops] > 0} {
            append text ", and [study::series $droops]"
        }
        append text "."
    }
    return $text
}

# Rows that move named devices instead of a whole role
proc study::extra_text {data cell overrides} {
    set table [dict get $data tables $cell]
    set rows [dict get $data rows $cell]
    set chosen [study::row $rows {}]
    set row [study::row $rows $overrides]
    set groups [dict create]
    foreach {device w} $overrides {
        dict lappend groups $w [study::gate $table $device]
    }
    set names [lmap {w pins} $groups {string cat [study::series [lsort -dictionary $pins]] " at " $w " um"}]
    set temp [study::margin_temp [study::chosen_rows $data]]

    set delta [expr {[dict get $row arc] - [dict get $chosen arc]}]
    set text "With [study::series $names] the slowest evaluate arc"
    if {[dict get $row arc_case] ne [dict get $chosen arc_case]} {
        append text " becomes [dict get $row arc_case], at [format %.1f [dict get $row arc]] ps,"
    } else {
        append text " stays [dict get $row arc_case], at [format %.1f [dict get $row arc]] ps,"
    }
    if {[format %.1f $delta] == 0} {
        append text " within 0.05 ps of the chosen widths."
    } elseif {$delta > 0} {
        append text " [format %.1f $delta] ps slower than with the chosen widths."
    } else {
        append text " [format %.1f [expr {-$delta}]] ps ([format %.1f [expr {-100.0 * $delta / [dict get $chosen arc]}]]%) faster than with the chosen widths."
    }
    set path [expr {[study::margin_value $row $temp] - [study::margin_value $chosen $temp]}]
    set precharge [expr {[dict get $row precharge_arc] - [dict get $chosen precharge_arc]}]
    set growth [study::gate_growth $table $row]
    set pins [study::changed_pins $table $row]
    append text " The weakest path [study::margin_label $data] [study::moved [list $path] 1 ps {slows by %s} {speeds up by %s}], the precharge arc [study::moved [list $precharge] 0 ps {grows by %s} {shrinks by %s}] and the gate width on [study::series $pins] [study::moved $growth 0 % {grows by %s} {shrinks by %s}]"
    if {[dict size [dict get $row droop]] > 0} {
        set corner [study::corner $data [study::droop_corner $data $chosen]]
        set process [dict get $data setup corners $corner process]
        append text ", while [study::droop_change [dict get $chosen droop $corner] [dict get $row droop $corner] $process]"
    }
    append text "."
    return $text
}

proc study::footer {data} {
    variable extra
    set lines [list "## Footer and pull-down widths" "" [study::footer_text $data] "" [study::pulldown_text $data] ""]
    foreach cell [dict get $data cells] {
        if {![dict exists $extra $cell]} continue
        set texts [lmap overrides [dict get $extra $cell] {study::extra_text $data $cell $overrides}]
        lappend lines "In [study::short $cell] the pull-downs need not all take one width. [join $texts { }] We keep every pull-down of [study::short $cell] at [study::common $data pulldown] um, so that the [study::count_word [llength [dict get $data cells]]] cells share one pull-down width." ""
    }

    set temp [study::margin_temp [study::chosen_rows $data]]
    set path_header [expr {$temp eq "" ? "slowest evaluate at [study::process $data slow] (ps)" : "evaluate at [study::process $data slow], $temp C (ps)"}]
    lappend lines "| cell | footer | pull-down | $path_header | evaluate arc at [study::process $data score] (ps) | precharge arc at [study::process $data slow] (ps) |" "|---|---|---|---|---|---|"
    foreach cell [dict get $data cells] {
        set table [dict get $data tables $cell]
        set rows [dict get $data rows $cell]
        set shown [study::sweep_rows $rows footer]
        foreach row [study::sweep_rows $rows pulldown] {
            if {[dict get $row overrides] ne {}} {
                lappend shown $row
            }
        }
        if {[dict exists $extra $cell]} {
            foreach overrides [dict get $extra $cell] {
                lappend shown [study::row $rows $overrides]
            }
        }
        foreach row $shown {
            lappend lines "| $cell | [dict get $row footer] | [study::pulldown_label $row $table] | [format %.0f [study::margin_value $row $temp]] | [format %.1f [dict get $row arc]] | [format %.0f [dict get $row precharge_arc]] |"
        }
    }
    lappend lines ""
    return $lines
}

# Charge sharing

# Inner node that the shared inputs connect to X, and the inputs on either side of it
proc study::shared_node {table} {
    set shared [dict keys [dict get $table charge_share share]]
    set nodes {}
    dict for {device info} [dict get $table devices] {
        if {[dict get $info role] eq "pulldown" && [dict get $info g] in $shared} {
            foreach net [list [dict get $info d] [dict get $info s]] {
                if {$net ne "X"} {
                    lappend nodes $net
                }
            }
        }
    }
    set nodes [lsort -unique $nodes]
    if {[llength $nodes] != 1} {
        error "[dict get $table name]: the shared inputs do not meet at one inner node"
    }
    set node [lindex $nodes 0]
    set pins $shared
    dict for {device info} [dict get $table devices] {
        if {[dict get $info role] eq "pulldown" && $node in [list [dict get $info d] [dict get $info s]] && [dict get $info g] ni $pins} {
            lappend pins [dict get $info g]
        }
    }
    return [list $node $pins]
}

proc study::sharing_text {data cell} {
    set table [dict get $data tables $cell]
    set prepare [dict keys [dict get $table charge_share prepare]]
    set shared [dict keys [dict get $table charge_share share]]
    set others [lsearch -all -inline -not -exact [ks::data_pins $table] [lindex $shared 0]]
    lassign [study::shared_node $table] node pins
    set text "In [study::short $cell] the node $node between [study::series $pins] can share charge with X. The worst sequence first evaluates with [study::series $prepare] high and [study::series $shared] low, which discharges $node while X stays high. [study::series $prepare] then [expr {[llength $prepare] > 1 ? "fall" : "falls"}] during precharge, and in the next evaluate phase [study::series $shared] [expr {[llength $shared] > 1 ? "rise" : "rises"}] with [study::series $others] low. $node is then connected to X with nothing else to discharge it. The droop is VDD less the lowest X within [format %g [dict get $data setup params tail_ns]] ns of [study::series $shared] rising."
    return $text
}

proc study::sharing_figures_text {data cell} {
    variable reference
    set rows [dict get $data rows $cell]
    set chosen [study::row $rows {}]
    set limit [dict get $data setup limits charge_share max]
    set pairs {}
    foreach tag {score slow hot} {
        set of [expr {[llength $pairs] == 0 ? " of VDD" : ""}]
        lappend pairs "[format %.1f [dict get $chosen droop [study::corner $data $tag]]]%$of at [study::process $data $tag]"
    }
    set worst_tag [study::droop_corner $data $chosen]
    set worst [dict get $chosen droop [study::corner $data $worst_tag]]
    set text "With the chosen widths X droops by [study::series $pairs]"
    append text [expr {$worst <= $limit ? ", against the specification's limit of $limit%." : ", past the specification's limit of $limit%."}]

    set off [study::row $rows $reference]
    set off_tag [study::droop_corner $data $off]
    set off_worst [dict get $off droop [study::corner $data $off_tag]]
    append text " With the keeper's gate on CLK, X droops by up to [format %.1f $off_worst]% (at [study::process $data $off_tag])"
    append text [expr {$off_worst > $limit ? ", past the limit, so the keeper is what keeps the droop within it." : ", still within the limit."}]

    # keeper steps at every corner
    set keepers [study::sweep_rows $rows keeper]
    set lowers 1
    foreach tag {score slow hot} {
        set corner [study::corner $data $tag]
        foreach step [study::steps $rows keeper "dict get \$row droop $corner"] {
            if {$step >= 0} {
                set lowers 0
            }
        }
    }
    set widest [lindex $keepers end]
    set worst_corner [study::corner $data $worst_tag]
    if {$lowers} {
        append text " Each step of keeper width lowers the droop at every corner, to [format %.1f [dict get $widest droop $worst_corner]]% at [study::process $data $worst_tag] with a [dict get $widest keeper] um keeper"
    } else {
        append text " A [dict get $widest keeper] um keeper gives [format %.1f [dict get $widest droop $worst_corner]]% at [study::process $data $worst_tag]"
    }
    append text ", but the chosen keeper uses [format %.0f [expr {100.0 * $worst / $limit}]]% of the budget at its worst corner"
    set costs [study::steps $rows keeper {study::worst_evaluate $row}]
    if {[tcl::mathfunc::min {*}$costs] > 0} {
        append text ", and each keeper step [study::moved $costs 1 ps {adds %s to the weakest path} {}] of [study::short $cell]."
    } else {
        append text "."
    }

    set pulldowns [study::sweep_rows $rows pulldown]
    set widths [lmap row $pulldowns {dict get $row pulldown}]
    set values [lmap row $pulldowns {format %.1f%% [dict get $row droop $worst_corner]}]
    append text " With pull-downs of [study::series $widths] um the droop at [study::process $data $worst_tag] is [study::series $values]"
    set rising 1
    foreach tag {score slow hot} {
        foreach step [study::steps $rows pulldown "dict get \$row droop [study::corner $data $tag]"] {
            if {$step <= 0} {
                set rising 0
            }
        }
    }
    set node [lindex [study::shared_node [dict get $data tables $cell]] 0]
    append text [expr {$rising ? ", so a wider pull-down, which enlarges $node, raises the droop at every corner." : "."}]
    return $text
}

proc study::sharing {data} {
    variable reference
    set lines {}
    foreach cell [study::sharing_cells $data] {
        set rows [dict get $data rows $cell]
        lappend lines "## Charge sharing in [study::short $cell]" "" [study::sharing_text $data $cell] "" [study::sharing_figures_text $data $cell] ""
        set header "| keeper | pull-down |"
        foreach tag {score slow hot} {
            append header " droop at [study::corner $data $tag] (%) |"
        }
        lappend lines $header "|---|---|---|---|---|"
        set shown [study::sweep_rows $rows keeper]
        foreach row [study::sweep_rows $rows pulldown] {
            if {[dict get $row overrides] ne {}} {
                lappend shown $row
            }
        }
        lappend shown [study::row $rows $reference]
        foreach row $shown {
            set keeper [expr {[study::is_reference $row] ? "gate on CLK" : [dict get $row keeper]}]
            set line "| $keeper | [dict get $row pulldown] |"
            foreach tag {score slow hot} {
                append line " [format %.1f [dict get $row droop [study::corner $data $tag]]] |"
            }
            lappend lines $line
        }
        lappend lines ""
    }
    return $lines
}

proc study::markdown {data note} {
    set lines [list "<!-- Generated by study/sizing/run.tcl; do not edit -->"]
    lappend lines {*}[study::design $data] {*}[study::summary $data] {*}[study::method $data $note]
    lappend lines {*}[study::keeper $data] {*}[study::inverter $data] {*}[study::footer $data] {*}[study::sharing $data]
    return [join [lrange $lines 0 end-1] \n]
}

# Rows of one cell from its three logs
proc study::cell_rows {setup table work} {
    variable tags
    set records [ks::read_run_logs $work $tags]
    if {[catch {study::rows $setup $table $records} message]} {
        error "[dict get $table name]: $message"
    }
    return $message
}

proc study::page {root out} {
    variable cells
    set setup [study::setup $root]
    set note [ks::run_note $root build/study/sizing.md]
    set data [dict create setup $setup cells $cells]
    foreach cell $cells {
        set table [study::read_cell $setup $cell]
        dict set data tables $cell $table
        dict set data rows $cell [study::cell_rows $setup $table [file join $root build study sizing $cell]]
    }
    ks::write_text $out [study::markdown $data $note]
}

proc study::main {root arguments} {
    lassign $arguments command argument
    if {[llength $arguments] != 2 || $command ni {decks page}} {
        error "usage: tclsh study/sizing/run.tcl decks CELL | page OUT"
    }
    study::$command $root $argument
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $root $argv} message]} {
        puts stderr "sizing study: $message"
        exit 1
    }
}
