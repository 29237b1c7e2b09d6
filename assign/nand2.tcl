# The mixed-Vth paper's NAND2 argument on a SKY130 NAND2: tclsh assign/nand2.tcl deck | page OUT

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root gen table.tcl]
source [file join $root gen diffusion.tcl]
foreach part {corners plan deck measure} {
    source [file join $root char $part.tcl]
}
foreach part {netlist bench score prune study} {
    source [file join $here $part.tcl]
}

namespace eval ks {
    # raising a device may move the gate delay by this many percent and still count
    # as off the worst arc
    variable nand2_bound 1.0
}

# Table 1 of the paper (section 3.1), a 130 nm nd02d1: each arc in ps with every
# device at low Vth and then with the nfet T1 at high Vth, and the leakage in nA
proc ks::nand2_paper {} {
    return {
        arcs {A1rise {78.41 94.40} A2rise {98.14 112.18} A1fall {108.95 109.40} A2fall {119.44 119.44}}
        leakage {1.60 0.86}
        device T1
        type n
    }
}

proc ks::nand2_setup {root} {
    set template [ks::read_template [file join $root template ks12t.tcl]]
    set table [ks::read_table [file join $root study nand2 nand2.tcl] $template]
    set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
    set params [ks::load_dict [file join $root assign params.tcl] "assigner settings"]
    set groups [lsort [dict keys [dict get $table groups]]]
    return [dict create template $template table $table params $params groups $groups \
        corner [dict get $corners [dict get $params score_corner]] \
        assignments [ks::enumerate $table $groups]]
}

# Arc name (A1rise) -> pin, input edge and output edge
proc ks::nand2_arcs {table} {
    set arcs [dict create]
    foreach arc [ks::static_arcs $table] {
        foreach case [dict get $arc cases] {
            set pin [dict get $arc from]
            set edge [dict get $case input_edge]
            dict set arcs $pin$edge [dict create pin $pin input $edge output [dict get $case output_edge] \
                side [dict get $case side]]
        }
    }
    return $arcs
}

proc ks::nand2_states {} {
    return [lmap state [ks::vectors {A1 A2}] {ks::state_code $state}]
}

# Deck

# Four arcs and four leakage states of every variant, side by side in one deck
proc ks::nand2_deck {path template variants codes corner pdk_root options params} {
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set ramp [expr {[dict get $params slew_ns] / 0.6}]
    set inputs {A1 A2}
    set lines [list "* nand2 variants at [dict get $corner name]"]
    lappend lines {*}[ks::model_lines $pdk_root [dict get $corner process]]
    lappend lines ".temp [dict get $corner temp]" ".option $options"
    set index 0
    foreach variant $variants {
        lappend lines [ks::variant_subckt $template $variant nand2_$index {A1 A2 Y VGND VPWR}]
        lappend lines "xv$index a1 a2 y$index 0 vp$index nand2_$index" "v_p$index vp$index 0 $vdd"
        lappend lines "c_y$index y$index 0 [dict get $params load_ff]f"
        incr index
    }
    lappend lines "v_a1 a1 0 pwl(0 0 1 0)" "v_a2 a2 0 pwl(0 0 1 0)" .control "echo KS start"

    # the page checks these against its own enumeration, so an old log cannot pass
    set index 0
    foreach code $codes {
        lappend lines "echo KS variant $index $code"
        incr index
    }

    dict for {name arc} [ks::nand2_arcs [lindex $variants 0]] {
        set from [dict get $arc pin]
        set in_edge [dict get $arc input]
        set start [expr {$in_edge eq "rise" ? 0 : 1}]
        set initial [concat [dict get $arc side] [list $from $start]]
        set pwls [ks::sequence_pwls $inputs $initial [list [list 1.0 $from [expr {1 - $start}]]] $vdd $ramp]
        lappend lines {*}[ks::alter_pwls $pwls] "tran 2p 3n 0 5p"
        for {set k 0} {$k < [llength $variants]} {incr k} {
            lappend lines "meas tran t$k trig v([string tolower $from]) val=$half $in_edge=1 targ v(y$k) val=$half [dict get $arc output]=1"
            lappend lines "echo KS arc $name $k \$&t$k"
        }
    }

    lappend lines "option abstol=$::ks::leak_abstol"
    foreach state [ks::vectors $inputs] {
        set pwls [ks::sequence_pwls $inputs $state {} $vdd $ramp]
        lappend lines {*}[ks::alter_pwls $pwls] "op"
        for {set k 0} {$k < [llength $variants]} {incr k} {
            lappend lines "let lp$k = -i(v_p$k)" "echo KS leak [ks::state_code $state] $k \$&lp$k"
        }
    }
    lappend lines "echo KS end" "quit" ".endc" ".end"
    ks::write_text $path [join $lines \n]
}

proc ks::nand2_write_deck {root work} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set setup [ks::nand2_setup $root]
    set options [ks::read_spice_options [file join $root signoff keeperslice.toml]]
    set table [dict get $setup table]
    set assignments [dict get $setup assignments]
    set variants [lmap assignment $assignments {ks::apply_assignment $table $assignment}]
    set codes [lmap assignment $assignments {ks::variant_code $assignment}]
    file delete -force $work
    file mkdir $work
    ks::write_spiceinit $work
    ks::nand2_deck [file join $work deck.sp] [dict get $setup template] $variants $codes \
        [dict get $setup corner] $::env(PDK_ROOT) $options [dict get $setup params]
}

# Log

# Records by variant index: code, arc name -> seconds, leak state -> amps
proc ks::read_nand2_log {path} {
    set fields {variant 3 arc 4 leak 4}
    set result [dict create]
    foreach words [ks::read_records $path] {
        set kind [lindex $words 0]
        if {![dict exists $fields $kind]} {
            error "ngspice output $path: unknown record 'KS [join $words]'"
        }
        # an empty measure loses its trailing field, so pad it back and let the
        # value check name it
        if {$kind ne "variant" && [llength $words] == [dict get $fields $kind] - 1} {
            lappend words ""
        }
        if {[llength $words] != [dict get $fields $kind]} {
            error "ngspice output $path: garbled record 'KS [join $words]'"
        }
        set index [lindex $words [expr {$kind eq "variant" ? 1 : 2}]]
        if {![string is digit -strict $index]} {
            error "ngspice output $path: garbled variant index in 'KS [join $words]'"
        }
        if {$kind eq "variant"} {
            dict set result $index code [lindex $words 2]
            continue
        }
        lassign $words kind name index value
        set value [ks::measured $value "$kind $name of variant $index"]
        if {$value eq "none"} {
            error "ngspice output $path: no $kind $name for variant $index"
        }
        dict set result $index $kind $name $value
    }
    return $result
}

# One row per assignment, in the setup's order, checked against the log's own list
proc ks::nand2_rows {setup records} {
    set assignments [dict get $setup assignments]
    set arc_names [lsort [dict keys [ks::nand2_arcs [dict get $setup table]]]]
    set states [lsort [ks::nand2_states]]
    set vdd [dict get $setup corner vdd]
    if {[dict size $records] != [llength $assignments]} {
        error "ngspice output has [dict size $records] variants, the study has [llength $assignments]"
    }
    set rows {}
    set index 0
    foreach assignment $assignments {
        set code [ks::variant_code $assignment]
        if {![dict exists $records $index code]} {
            error "ngspice output: no variant record for variant $index"
        }
        if {[dict get $records $index code] ne $code} {
            error "ngspice output: variant $index is [dict get $records $index code], the study's is $code (an old run?)"
        }
        foreach {kind names} [list arc $arc_names leak $states] {
            set found [expr {[dict exists $records $index $kind] ? [lsort [dict keys [dict get $records $index $kind]]] : {}}]
            if {$found ne $names} {
                error "ngspice output: variant $index has $kind records for {$found}, not {$names}"
            }
        }
        set arcs [dict get $records $index arc]
        set leakage [expr {[tcl::mathop::+ {*}[dict values [dict get $records $index leak]]] / [llength $states] * $vdd * 1e12}]
        lappend rows [dict create code $code assignment $assignment arcs $arcs \
            worst [ks::worst_or_none [dict values $arcs]] leakage $leakage]
        incr index
    }
    return $rows
}

# Page

# Name of the slowest arc (name to delay), by the assigner's own picker; the first wins a tie
proc ks::nand2_worst_arc {arcs} {
    return [lindex [ks::critical_arc [lmap {name value} $arcs {list $name evaluate $value}]] 0]
}

# The entry with the least leakage; the first one wins a tie
proc ks::nand2_least_leaky {entries} {
    set best {}
    foreach entry $entries {
        if {$best eq "" || [dict get $entry leakage] < [dict get $best leakage]} {
            set best $entry
        }
    }
    return $best
}

proc ks::nand2_percent {new old} {
    return [expr {($new / $old - 1) * 100}]
}

proc ks::nand2_join {items {word and}} {
    if {[llength $items] < 3} {
        return [join $items " $word "]
    }
    return "[join [lrange $items 0 end-1] {, }] $word [lindex $items end]"
}

proc ks::nand2_ps {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

proc ks::nand2_article {word} {
    return [expr {[string match {[aeiou]*} $word] || $word eq "nfet" ? "an $word" : "a $word"}]
}

proc ks::nand2_model {model} {
    return [string map {sky130_fd_pr__ {}} $model]
}

# "A1 falling" or, for the paper, "a1 falling"
proc ks::nand2_arc_label {arcs name {paper 0}} {
    set pin [dict get $arcs $name pin]
    set word [dict get {rise rising fall falling} [dict get $arcs $name input]]
    return "[expr {$paper ? [string tolower $pin] : $pin}] $word"
}

# Arcs that a raised device slows or speeds up past the bound, and those it leaves
# within it: {slowed faster within}, each a list of {name change}
proc ks::nand2_arc_moves {fast raised} {
    variable nand2_bound
    set result [dict create slowed {} faster {} within {}]
    foreach name [lsort [dict keys $fast]] {
        set change [ks::nand2_percent [dict get $raised $name] [dict get $fast $name]]
        if {$change > $nand2_bound} {
            dict lappend result slowed [list $name $change]
        } elseif {$change < -$nand2_bound} {
            dict lappend result faster [list $name $change]
        } else {
            dict lappend result within [list $name $change]
        }
    }
    return $result
}

# "A1 rising by 24.3% (57.08 ps to 70.96 ps)" for each moved arc
proc ks::nand2_move_items {arcs moves fast raised paper} {
    set items {}
    foreach move $moves {
        lassign $move name change
        lappend items [format "%s by %.1f%% (%s ps to %s ps)" [ks::nand2_arc_label $arcs $name $paper] \
            [expr {abs($change)}] [ks::nand2_ps [dict get $fast $name]] [ks::nand2_ps [dict get $raised $name]]]
    }
    return $items
}

# "slows A1 rising by ... and speeds up ..." for the arcs past the bound, or ""
proc ks::nand2_slows {arcs fast raised paper} {
    set moves [ks::nand2_arc_moves $fast $raised]
    set parts {}
    if {[llength [dict get $moves slowed]] > 0} {
        lappend parts "slows [ks::nand2_join [ks::nand2_move_items $arcs [dict get $moves slowed] $fast $raised $paper]]"
    }
    if {[llength [dict get $moves faster]] > 0} {
        lappend parts "speeds up [ks::nand2_join [ks::nand2_move_items $arcs [dict get $moves faster] $fast $raised $paper]]"
    }
    return [join $parts ", and "]
}

# "moves the gate delay from 84.76 ps to 85.36 ps (+0.71%)", or "leaves ..." when
# the change rounds to nothing
proc ks::nand2_delay_move {fast raised} {
    set change [format %+.2f [ks::nand2_percent $raised $fast]]
    if {$change in {+0.00 -0.00}} {
        return "leaves the gate delay at [ks::nand2_ps $fast] ps"
    }
    return "moves the gate delay from [ks::nand2_ps $fast] ps to [ks::nand2_ps $raised] ps ($change%)"
}

# Each single-device variant measured against the fast one
proc ks::nand2_one_raised {setup rows} {
    variable nand2_bound
    set table [dict get $setup table]
    set fast [lindex $rows 0]
    set entries {}
    foreach row $rows {
        set changed {}
        foreach {group model} [dict get $row assignment] {fast_group fast_model} [dict get $fast assignment] {
            if {$model ne $fast_model} {
                lappend changed $group
            }
        }
        if {[llength $changed] != 1} continue
        set group [lindex $changed 0]
        set device [lindex [dict get $table groups $group order] 0]
        set move [ks::nand2_percent [dict get $row worst] [dict get $fast worst]]
        lappend entries [dict create group $group device $device row $row move $move \
            type [dict get $table devices $device type] leakage [dict get $row leakage] \
            model [ks::nand2_model [dict get $row assignment $group]] off [expr {abs($move) <= $nand2_bound}]]
    }
    return [lsort -command {apply {{a b} {string compare [dict get $a group] [dict get $b group]}}} $entries]
}

# The row with every group of one type raised and the rest fast
proc ks::nand2_type_raised {setup rows type} {
    set table [dict get $setup table]
    set fast [dict get [lindex $rows 0] assignment]
    foreach row $rows {
        set match 1
        foreach {group model} [dict get $row assignment] {
            set device [lindex [dict get $table groups $group order] 0]
            set raised [expr {$model ne [dict get $fast $group]}]
            if {$raised != ([dict get $table devices $device type] eq $type)} {
                set match 0
            }
        }
        if {$match} {
            return $row
        }
    }
    error "no variant with only the ${type}fets raised"
}

proc ks::nand2_page {setup rows note} {
    variable nand2_bound
    set bound [format %g $nand2_bound]
    set table [dict get $setup table]
    set params [dict get $setup params]
    set template [dict get $setup template]
    set arcs [ks::nand2_arcs $table]
    set paper [ks::nand2_paper]
    set fast [lindex $rows 0]
    set fast_arcs [dict get $fast arcs]
    set fast_worst [dict get $fast worst]
    set worst_name [ks::nand2_worst_arc $fast_arcs]
    set entries [ks::nand2_one_raised $setup $rows]
    set off [lmap entry $entries {expr {[dict get $entry off] ? $entry : [continue]}}]
    set on [lmap entry $entries {expr {[dict get $entry off] ? [continue] : $entry}}]
    set best [ks::nand2_least_leaky $off]
    set type_names {n nfet p pfet}

    # devices, shared diffusion and models
    set devices [dict get $table devices]
    set nfets [lsort [lmap {name info} $devices {expr {[dict get $info type] eq "n" ? $name : [continue]}}]]
    set pfets [lsort [lmap {name info} $devices {expr {[dict get $info type] eq "p" ? $name : [continue]}}]]
    set bottom [lindex [lmap name $nfets {expr {"VGND" in [list [dict get $devices $name s] [dict get $devices $name d]] ? $name : [continue]}}] 0]
    set top [lindex [lmap name $nfets {expr {$name ne $bottom ? $name : [continue]}}] 0]
    set stretches {}
    dict for {group info} [dict get $table groups] {
        if {![dict exists $info after]} continue
        set left [lindex [dict get $table groups [dict get $info after] order] 0]
        set right [lindex [dict get $info order] 0]
        lassign [ks::vth_choices $table $group] low high
        lappend stretches "to [format %g [ks::junction_length $template $low $high]] um between $left and $right"
    }
    set fast_models [lsort -unique [lmap {group model} [dict get $fast assignment] {ks::nand2_model $model}]]
    set raised_models [lsort -unique [lmap group [dict get $setup groups] {ks::nand2_model [lindex [ks::vth_choices $table $group] 1]}]]

    set lines [list "<!-- Generated by assign/nand2.tcl; do not edit -->" "# The NAND2 study" ""]
    lappend lines "The mixed-Vth library paper (Leakage Optimization Using Transistor-Level Dual Threshold Voltage Cell Library, section 3.1) argues on a 130 nm NAND2 that a transistor on none of the gate's critical timing arcs can take the high Vth without slowing the gate, while the gate leaks less. We repeat that argument on a SKY130 NAND2 drawn from the cell table in study/nand2/nand2.tcl. $bottom is the nfet next to VGND (gate [dict get $devices $bottom g]) and $top the one next to Y (gate [dict get $devices $top g]), and [ks::nand2_join [lmap name $pfets {format "%s (gate %s)" $name [dict get $devices $name g]}]] are the pfets. Each of the four devices is a diffusion group of its own, so we simulate all [llength $rows] assignments, with the shared diffusion stretched [ks::nand2_join $stretches] wherever their Vth differ." ""
    lappend lines "Figures come from $note, at [dict get $setup corner name] with a [dict get $params load_ff] fF load and [dict get $params slew_ns] ns input slews, on schematic-level netlists. The fast NAND2 has [ks::nand2_join $fast_models] devices, and raising a device's Vth means [join $raised_models { or }]. The gate delay is the slowest of the four arcs, and leakage is the supply current times VDD, averaged over the four input states." ""
    lappend lines "We count a device as off the worst arc when raising it moves the gate delay by $bound% or less. That is the delay penalty on the critical arc that the paper (section 3.2) reports for the earlier transistor-level work it cites." ""

    # timing arcs
    lappend lines "## Timing arcs" ""
    set header "| A1 | A2 | Y | fast (ps) |"
    set rule "|---|---|---|---|"
    if {$best ne ""} {
        append header " [dict get $best device] raised (ps) | change |"
        append rule "---|---|"
    }
    append header " paper, low Vth (ps) | paper, [dict get $paper device] raised (ps) |"
    append rule "---|---|"
    lappend lines "The arcs follow the rows of the paper's Table 1. The last two columns are the paper's figures for the same pins and edges." "" $header $rule
    set wave {rise {0 to 1} fall {1 to 0}}
    foreach name {A1rise A2rise A1fall A2fall} {
        set arc [dict get $arcs $name]
        set pins [dict create {*}[dict get $arc side] [dict get $arc pin] [dict get $wave [dict get $arc input]]]
        set row "| [dict get $pins A1] | [dict get $pins A2] | [dict get $wave [dict get $arc output]] | [ks::nand2_ps [dict get $fast_arcs $name]] |"
        if {$best ne ""} {
            set raised [dict get $best row arcs $name]
            append row " [ks::nand2_ps $raised] | [format %+.1f%% [ks::nand2_percent $raised [dict get $fast_arcs $name]]] |"
        }
        lassign [dict get $paper arcs $name] paper_fast paper_raised
        append row " $paper_fast | $paper_raised |"
        lappend lines $row
    }
    set paper_fast_arcs [dict map {name pair} [dict get $paper arcs] {expr {[lindex $pair 0] * 1e-12}}]
    set paper_raised_arcs [dict map {name pair} [dict get $paper arcs] {expr {[lindex $pair 1] * 1e-12}}]
    set paper_worst [ks::nand2_worst_arc $paper_fast_arcs]
    set edge_word {rise rises fall falls}
    lappend lines "" "The worst arc of the fast NAND2 is [ks::nand2_arc_label $arcs $worst_name] (Y [dict get {rise rising fall falling} [dict get $arcs $worst_name output]]), at [ks::nand2_ps $fast_worst] ps. In the paper's Table 1 it is [ks::nand2_arc_label $arcs $paper_worst 1] (F [dict get {rise rising fall falling} [dict get $arcs $paper_worst output]]), at [ks::nand2_ps [dict get $paper_fast_arcs $paper_worst]] ps."

    # one device raised
    lappend lines "" "## One device raised" ""
    lappend lines "| raised device | model | gate delay (ps) | worst arc | change of the gate delay | mean leakage (pW) | change of leakage |" "|---|---|---|---|---|---|---|"
    lappend lines "| none | | [ks::nand2_ps $fast_worst] | [ks::nand2_arc_label $arcs $worst_name] | | [ks::f3 [dict get $fast leakage]] | |"
    foreach entry $entries {
        set row [dict get $entry row]
        lappend lines "| [dict get $entry device] | [dict get $entry model] | [ks::nand2_ps [dict get $row worst]] | [ks::nand2_arc_label $arcs [ks::nand2_worst_arc [dict get $row arcs]]] | [format %+.2f%% [dict get $entry move]] | [ks::f3 [dict get $row leakage]] | [format %+.1f%% [ks::nand2_percent [dict get $row leakage] [dict get $fast leakage]]] |"
    }
    lappend lines ""

    set on_items {}
    foreach entry $on {
        set row [dict get $entry row]
        set item [format "%s by %+.2f%% (to %s ps" [dict get $entry device] [dict get $entry move] [ks::nand2_ps [dict get $row worst]]]
        set now [ks::nand2_worst_arc [dict get $row arcs]]
        if {$now ne $worst_name} {
            append item ", where [ks::nand2_arc_label $arcs $now] becomes the worst arc"
        }
        lappend on_items "$item)"
    }
    set paragraph {}
    if {$best eq ""} {
        lappend paragraph "No single device is off the worst arc. Raising any one of them moves the gate delay by more than $bound%: [ks::nand2_join $on_items]."
    } else {
        set name [dict get $best device]
        set row [dict get $best row]
        if {[llength $off] > 1} {
            set names [lmap entry $off {dict get $entry device}]
            set count [expr {[llength $off] == 2 ? "both" : "all"}]
            set either [expr {[llength $off] == 2 ? "either" : "any one of them"}]
            lappend paragraph "[ks::nand2_join $names] are $count off the worst arc, since raising $either moves the gate delay by $bound% or less. We take $name, whose variant leaks least."
        }
        set sentence "Raising $name to [dict get $best model] [ks::nand2_delay_move $fast_worst [dict get $row worst]], within the $bound% bound, so $name is off the worst arc."
        set now [ks::nand2_worst_arc [dict get $row arcs]]
        if {$now ne $worst_name} {
            append sentence " The worst arc is now [ks::nand2_arc_label $arcs $now]."
        }
        lappend paragraph $sentence
        set slows [ks::nand2_slows $arcs $fast_arcs [dict get $row arcs] 0]
        set within [dict get [ks::nand2_arc_moves $fast_arcs [dict get $row arcs]] within]
        set within_items [lmap move $within {format "%s %+.1f%%" [ks::nand2_arc_label $arcs [lindex $move 0]] [lindex $move 1]}]
        if {$slows ne ""} {
            lappend paragraph "It is not off every arc. Raising it $slows."
            if {[llength $within] > 0} {
                lappend paragraph "The other arcs move by $bound% or less ([join $within_items {, }])."
            }
        } else {
            lappend paragraph "It is off every arc, since raising it moves each arc by $bound% or less ([join $within_items {, }])."
        }
        set saving [expr {-[ks::nand2_percent [dict get $row leakage] [dict get $fast leakage]]}]
        lappend paragraph [format "The mean leakage %s from %s pW to %s pW (%.1f%% %s)." \
            [expr {$saving >= 0 ? "falls" : "rises"}] [ks::f3 [dict get $fast leakage]] [ks::f3 [dict get $row leakage]] \
            [expr {abs($saving)}] [expr {$saving >= 0 ? "less" : "more"}]]
        if {[llength $on] > 0} {
            lappend paragraph "Raising [ks::nand2_join [lmap entry $on {dict get $entry device}] or] instead moves the gate delay by more than $bound%: [ks::nand2_join $on_items]."
        }
    }
    lappend lines [join $paragraph " "]

    # comparison with the paper
    lappend lines "" "## Comparison with the paper" ""
    set paper_move [ks::nand2_percent [dict get $paper_raised_arcs $paper_worst] [dict get $paper_fast_arcs $paper_worst]]
    lassign [dict get $paper leakage] paper_leak paper_leak_raised
    set paper_saving [expr {-[ks::nand2_percent $paper_leak_raised $paper_leak]}]
    set paper_device [dict get $paper device]
    set paper_type [dict get $type_names [dict get $paper type]]
    set paper_slows [ks::nand2_slows $arcs $paper_fast_arcs $paper_raised_arcs 1]
    lappend lines [format "In the paper's Table 1, raising the %s %s %s. It %s. The leakage falls from %.2f nA to %.2f nA (%.1f%% less)." \
        $paper_type $paper_device \
        [ks::nand2_delay_move [dict get $paper_fast_arcs $paper_worst] [dict get $paper_raised_arcs $paper_worst]] \
        [expr {$paper_slows eq "" ? "moves no arc by more than $bound%" : $paper_slows}] \
        $paper_leak $paper_leak_raised $paper_saving] ""

    set paragraph {}
    set ours_edge [dict get $arcs $worst_name output]
    set paper_edge [dict get $arcs $paper_worst output]
    if {$ours_edge eq $paper_edge} {
        lappend paragraph "In both gates the worst arc is one on which the output [dict get $edge_word $ours_edge]."
    } else {
        lappend paragraph "The worst arcs differ in direction. The paper's output [dict get $edge_word $paper_edge] on its worst arc, while ours [dict get $edge_word $ours_edge]."
    }
    if {$best eq ""} {
        lappend paragraph "We have no device to set against $paper_device, since every single device moves our gate delay by more than $bound%."
    } else {
        set name [dict get $best device]
        set type [dict get $type_names [dict get $best type]]
        if {[dict get $best type] eq [dict get $paper type]} {
            lappend paragraph "Like $paper_device, the device we raise ($name) is [ks::nand2_article $type]."
        } else {
            lappend paragraph "$paper_device is [ks::nand2_article $paper_type], while the device we raise ($name) is [ks::nand2_article $type]."
        }
        set ours_move [format %+.2f [dict get $best move]]
        if {$ours_move eq [format %+.2f $paper_move]} {
            if {$ours_move in {+0.00 -0.00}} {
                lappend paragraph "Both leave the gate delay unchanged."
            } else {
                lappend paragraph "Both move the gate delay by $ours_move%."
            }
        } else {
            lappend paragraph [format "%s moves our gate delay by %+.2f%%, against %+.2f%% for %s, so the two agree only within the %s%% bound." \
                $name [dict get $best move] $paper_move $paper_device $bound]
        }
        set ours_slowed [lsort [lmap move [dict get [ks::nand2_arc_moves $fast_arcs [dict get $best row arcs]] slowed] {lindex $move 0}]]
        set paper_slowed [lsort [lmap move [dict get [ks::nand2_arc_moves $paper_fast_arcs $paper_raised_arcs] slowed] {lindex $move 0}]]
        if {$ours_slowed eq $paper_slowed} {
            set falling [lsort [lmap {arc info} $arcs {expr {[dict get $info output] eq "fall" ? $arc : [continue]}}]]
            set which [expr {$ours_slowed eq $falling ? ", the arcs on which the output falls" : ""}]
            lappend paragraph "Both slow the same arcs by more than $bound% ([ks::nand2_join [lmap arc $ours_slowed {ks::nand2_arc_label $arcs $arc}]]$which)."
        } else {
            set ours_text [expr {[llength $ours_slowed] ? [ks::nand2_join [lmap arc $ours_slowed {ks::nand2_arc_label $arcs $arc}]] : "no arc"}]
            lappend paragraph "The arcs slowed by more than $bound% differ. $paper_device slows [ks::nand2_join [lmap arc $paper_slowed {ks::nand2_arc_label $arcs $arc 1}]], while $name slows $ours_text."
        }
        set saving [expr {-[ks::nand2_percent [dict get $best row leakage] [dict get $fast leakage]]}]
        set ours [format %.1f $saving]
        set theirs [format %.1f $paper_saving]
        if {$ours == $theirs} {
            lappend paragraph "Both cut the leakage by $ours%."
        } else {
            lappend paragraph "Our leakage saving is [expr {$ours < $theirs ? "smaller" : "larger"}], $ours% against the paper's $theirs%."
        }
    }
    lappend lines [join $paragraph " "]

    # which devices leak
    set p_row [ks::nand2_type_raised $setup $rows p]
    set n_row [ks::nand2_type_raised $setup $rows n]
    set p_saving [expr {-[ks::nand2_percent [dict get $p_row leakage] [dict get $fast leakage]]}]
    set n_saving [expr {-[ks::nand2_percent [dict get $n_row leakage] [dict get $fast leakage]]}]
    set sentence [format "Raising both pfets (variant %s) brings the mean leakage to %s pW (%.1f%% less), and raising both nfets (variant %s) to %s pW (%.1f%% less)," \
        [dict get $p_row code] [ks::f3 [dict get $p_row leakage]] $p_saving [dict get $n_row code] [ks::f3 [dict get $n_row leakage]] $n_saving]
    if {$p_saving == $n_saving} {
        lappend lines "" "$sentence so the pfets and the nfets carry the same share of the leakage here."
    } else {
        set carrier [expr {$p_saving > $n_saving ? "p" : "n"}]
        set carriers [expr {$carrier eq "p" ? $pfets : $nfets}]
        set free [lmap entry $off {expr {[dict get $entry type] eq $carrier ? [dict get $entry device] : [continue]}}]
        append sentence " so here the [dict get $type_names $carrier]s carry more of the leakage."
        if {[llength $free] == 0} {
            append sentence " [expr {[llength $carriers] == 2 ? "Neither of them" : "None of them"}] is off the worst arc, so that leakage cannot be cut within the $bound% bound."
        } else {
            append sentence " [ks::nand2_join $free] [expr {[llength $free] > 1 ? "are" : "is"}] off the worst arc."
        }
        lappend lines "" $sentence
    }

    # all assignments
    lappend lines "" "## All assignments" ""
    lappend lines "Letters follow the groups [ks::nand2_join [lmap group [dict get $setup groups] {format "%s (%s)" $group [lindex [dict get $table groups $group order] 0]}]]. L is lvt, S standard and H hvt." ""
    lappend lines "| variant | A1 rising (ps) | A2 rising (ps) | A1 falling (ps) | A2 falling (ps) | gate delay (ps) | mean leakage (pW) |" "|---|---|---|---|---|---|---|"
    foreach row $rows {
        set row_arcs [dict get $row arcs]
        lappend lines "| [dict get $row code] | [ks::nand2_ps [dict get $row_arcs A1rise]] | [ks::nand2_ps [dict get $row_arcs A2rise]] | [ks::nand2_ps [dict get $row_arcs A1fall]] | [ks::nand2_ps [dict get $row_arcs A2fall]] | [ks::nand2_ps [dict get $row worst]] | [ks::f3 [dict get $row leakage]] |"
    }
    return [join $lines \n]
}

proc ks::nand2_write_page {root work out} {
    set note [ks::run_note $root build/assign/nand2.md]
    set setup [ks::nand2_setup $root]
    set rows [ks::nand2_rows $setup [ks::read_nand2_log [file join $work ngspice.txt]]]
    ks::write_text $out [ks::nand2_page $setup $rows $note]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set work [file join $root build assign nand2]
    set usage "usage: tclsh assign/nand2.tcl deck | page OUT"
    switch -- [lindex $argv 0] {
        deck {
            if {[llength $argv] != 1} {
                puts stderr $usage
                exit 2
            }
            set script {ks::nand2_write_deck $root $work}
        }
        page {
            if {[llength $argv] != 2} {
                puts stderr $usage
                exit 2
            }
            set script {ks::nand2_write_page $root $work [lindex $argv 1]}
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
    if {[catch $script message]} {
        puts stderr "nand2: $message"
        exit 1
    }
}
