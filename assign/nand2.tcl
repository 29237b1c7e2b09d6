# The mixed-Vth paper's NAND2 reasoning on SKY130: tclsh assign/nand2.tcl STUDY_OUT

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

# Four arcs and four leakage states of every variant, side by side in one deck
proc ks::nand2_deck {path template variants corner pdk_root options params} {
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set ramp [expr {[dict get $params slew_ns] / 0.6}]
    set table [lindex $variants 0]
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
    foreach arc [ks::static_arcs $table] {
        foreach case [dict get $arc cases] {
            set from [dict get $arc from]
            set in_edge [dict get $case input_edge]
            set out_edge [dict get $case output_edge]
            set start [expr {$in_edge eq "rise" ? 0 : 1}]
            set initial [concat [dict get $case side] [list $from $start]]
            set pwls [ks::sequence_pwls $inputs $initial [list [list 1.0 $from [expr {1 - $start}]]] $vdd $ramp]
            lappend lines {*}[ks::alter_pwls $pwls] "tran 2p 3n 0 5p"
            for {set k 0} {$k < [llength $variants]} {incr k} {
                lappend lines "meas tran t$k trig v([string tolower $from]) val=$half $in_edge=1 targ v(y$k) val=$half $out_edge=1"
                lappend lines "echo KS arc $from$in_edge $k \$&t$k"
            }
        }
    }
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

proc ks::read_nand2_log {path} {
    set result [dict create]
    foreach words [ks::read_records $path] {
        if {[lindex $words 0] ni {arc leak}} {
            error "ngspice output $path: unknown record 'KS [join $words]'"
        }
        if {[llength $words] != 4} {
            error "ngspice output $path: garbled record 'KS [join $words]'"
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

proc ks::nand2_study {root out} {
    set template [ks::read_template [file join $root template ks12t.tcl]]
    set table [ks::read_table [file join $root study nand2 nand2.tcl] $template]
    set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
    set options [ks::read_spice_options [file join $root signoff keeperslice.toml]]
    set params [ks::load_dict [file join $root assign params.tcl] "assigner settings"]
    set corner [dict get $corners [dict get $params score_corner]]
    set groups {n1 n2 p1 p2}
    set assignments [ks::enumerate $table $groups]
    set variants [lmap assignment $assignments {ks::apply_assignment $table $assignment}]

    set work [file join $root build assign nand2]
    file delete -force $work
    file mkdir $work
    ks::write_spiceinit $work
    ks::nand2_deck [file join $work nand2.sp] $template $variants $corner $::env(PDK_ROOT) $options $params
    if {[catch {exec -ignorestderr sh -c "cd '$work' && ngspice -b nand2.sp > nand2.txt 2>&1"} message]} {
        error "ngspice failed on the NAND2 study (see $work/nand2.txt): $message"
    }
    set records [ks::read_nand2_log [file join $work nand2.txt]]
    set vdd [dict get $corner vdd]

    set rows {}
    foreach assignment $assignments index [lsort -integer [dict keys $records]] {
        set arcs [dict get $records $index arc]
        set leak [expr {[tcl::mathop::+ {*}[dict values [dict get $records $index leak]]] / 4.0 * $vdd * 1e12}]
        set worst [ks::worst_or_none [dict values $arcs]]
        lappend rows [dict create code [ks::variant_code $assignment] assignment $assignment arcs $arcs \
            worst $worst leakage $leak]
    }
    ks::write_nand2 $root $out $rows
    return $rows
}

proc ks::write_nand2 {root out rows} {
    set fast [lindex $rows 0]
    set fast_arcs [dict get $fast arcs]
    set worst_name {}
    dict for {name value} $fast_arcs {
        if {$worst_name eq "" || $value > [dict get $fast_arcs $worst_name]} {
            set worst_name $name
        }
    }
    set fast_worst [dict get $fast worst]

    # one device raised at a time
    set labels {n1 MN1 n2 MN2 p1 MP1 p2 MP2}
    set one_raised {}
    foreach row $rows {
        set changed {}
        foreach {group model} [dict get $row assignment] {group_fast model_fast} [dict get $fast assignment] {
            if {$model ne $model_fast} {
                lappend changed $group
            }
        }
        if {[llength $changed] == 1} {
            lappend one_raised [list [lindex $changed 0] $row]
        }
    }
    set off_critical {}
    foreach entry $one_raised {
        lassign $entry group row
        set move [expr {([dict get $row worst] / $fast_worst - 1) * 100}]
        if {abs($move) <= 1.0} {
            lappend off_critical [list $group $row $move]
        }
    }
    set best {}
    foreach entry $off_critical {
        if {$best eq "" || [dict get [lindex $entry 1] leakage] < [dict get [lindex $best 1] leakage]} {
            set best $entry
        }
    }

    set names [dict create A1rise "0 to 1" A1fall "1 to 0" A2rise "0 to 1" A2fall "1 to 0"]
    set lines [list "<!-- Generated by assign/nand2.tcl; do not edit -->" "# The NAND2 study" ""]
    lappend lines "The mixed-Vth library paper (Leakage Optimization Using Transistor-Level Dual Threshold Voltage Cell Library, section 3.1) shows on a 130 nm NAND2 that a transistor on no critical arc can take the high Vth without moving the gate's delay, while the gate leaks less. We repeat that reasoning on a SKY130 NAND2 drawn from the cell table in study/nand2/nand2.tcl. MN2 is the top nfet (gate A2, next to Y) and MN1 the bottom one (gate A1). Each of the four devices is a diffusion group of its own, so the assigner enumerates all 16 assignments, with the diffusion between MN1 and MN2 stretched to 0.415 um wherever their Vth differ." ""
    lappend lines "Figures come from `make assign` at [ks::commit_note $root], at tt_025C_1v80 with a 5 fF load and 0.1 ns input slews, on schematic-level netlists. The fast NAND2 has nfet_01v8_lvt and pfet_01v8 devices, and raising a device's Vth means nfet_01v8 or pfet_01v8_hvt." ""
    lappend lines "## Timing arcs" ""
    lappend lines "In the form of the paper's Table 1, with one device raised where the worst arc stays within 1%:" ""
    if {$best ne ""} {
        lassign $best best_group best_row best_move
        set raised [dict get $labels $best_group]
        lappend lines "| A1 | A2 | Y | fast delay (ps) | delay with $raised raised (ps) |" "|---|---|---|---|---|"
    } else {
        lappend lines "| A1 | A2 | Y | fast delay (ps) |" "|---|---|---|---|"
    }
    foreach name {A1rise A2rise A1fall A2fall} {
        set a1 [expr {[string match A1* $name] ? [dict get $names $name] : 1}]
        set a2 [expr {[string match A2* $name] ? [dict get $names $name] : 1}]
        set y [expr {[string match *rise $name] ? "1 to 0" : "0 to 1"}]
        set row "| $a1 | $a2 | $y | [format %.2f [expr {[dict get $fast_arcs $name] * 1e12}]] |"
        if {$best ne ""} {
            append row " [format %.2f [expr {[dict get $best_row arcs $name] * 1e12}]] |"
        }
        lappend lines $row
    }
    lappend lines "" "The worst arc of the fast NAND2 is [string range $worst_name 0 1] [string range $worst_name 2 end], at [format %.2f [expr {$fast_worst * 1e12}]] ps."
    lappend lines "" "## One device raised" "" "| raised device | worst arc (ps) | change of the worst arc | mean leakage (pW) | change of leakage |" "|---|---|---|---|---|"
    lappend lines "| none | [format %.2f [expr {$fast_worst * 1e12}]] | | [ks::f3 [dict get $fast leakage]] | |"
    foreach entry $one_raised {
        lassign $entry group row
        lappend lines "| [dict get $labels $group] | [format %.2f [expr {[dict get $row worst] * 1e12}]] | [format %+.1f%% [expr {([dict get $row worst] / $fast_worst - 1) * 100}]] | [ks::f3 [dict get $row leakage]] | [format %+.1f%% [expr {([dict get $row leakage] / [dict get $fast leakage] - 1) * 100}]] |"
    }
    lappend lines ""
    if {$best eq ""} {
        lappend lines "No single device is off every critical arc here: raising any one of them moves the worst arc by more than 1%."
    } else {
        set others [lmap entry $off_critical {dict get $labels [lindex $entry 0]}]
        lappend lines "[join $others { and }] [expr {[llength $others] > 1 ? "are" : "is"}] on no critical arc: raising [expr {[llength $others] > 1 ? "either" : "it"}] moves the worst arc by 1% or less. Raising $raised moves it by [format %+.2f $best_move]%, as in the paper, and cuts the mean leakage from [ks::f3 [dict get $fast leakage]] pW to [ks::f3 [dict get $best_row leakage]] pW ([format %.1f [expr {(1 - [dict get $best_row leakage] / [dict get $fast leakage]) * 100}]]% less)."
        set both_p [lindex $rows [lsearch -exact [lmap row $rows {dict get $row code}] LLHH]]
        lappend lines "" "The saving is far smaller than the paper's, because here the pfets carry the leakage. With both pfets at pfet_01v8_hvt the mean falls to [ks::f3 [dict get $both_p leakage]] pW, while raising both nfets (variant SSSS) leaves it at [ks::f3 [dict get [lindex $rows [lsearch -exact [lmap row $rows {dict get $row code}] SSSS]] leakage]] pW. The pfets drive the rise arcs, one of which is the worst arc, so neither can be raised without slowing the gate."
    }
    lappend lines "" "## All assignments" "" "Letters follow the groups n1 (MN1), n2 (MN2), p1 (MP1) and p2 (MP2): L is lvt, S standard and H hvt." "" "| variant | A1 rise (ps) | A2 rise (ps) | A1 fall (ps) | A2 fall (ps) | worst (ps) | mean leakage (pW) |" "|---|---|---|---|---|---|---|"
    foreach row $rows {
        set arcs [dict get $row arcs]
        lappend lines "| [dict get $row code] | [format %.2f [expr {[dict get $arcs A1rise] * 1e12}]] | [format %.2f [expr {[dict get $arcs A2rise] * 1e12}]] | [format %.2f [expr {[dict get $arcs A1fall] * 1e12}]] | [format %.2f [expr {[dict get $arcs A2fall] * 1e12}]] | [format %.2f [expr {[dict get $row worst] * 1e12}]] | [ks::f3 [dict get $row leakage]] |"
    }
    ks::write_text $out [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh assign/nand2.tcl STUDY_OUT"
        exit 2
    }
    if {[catch {ks::nand2_study $root [lindex $argv 0]} message]} {
        puts stderr "nand2: $message"
        exit 1
    }
}
