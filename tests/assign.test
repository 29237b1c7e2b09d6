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

test prune-forward {the dominated variant goes, the trade-offs stay} -body {
    lmap item [ks::prune [list [item a 10 5] [item b 12 3] [item c 13 6]]] {dict get $item code}
} -result {a b}

test prune-reverse {the same pairs given in reverse order keep the same variants} -body {
    lmap item [ks::prune [list [item c 13 6] [item b 12 3] [item a 10 5]]] {dict get $item code}
} -result {b a}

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
        "xdut a b clk y 0 vd vi cell" "v_d vd 0 $vdd" "v_i vi 0 $vdd" ".nodeset v(xdut.x)=$vdd"]
    foreach {pin value} [concat $state [list CLK $phase]] {
        lappend lines "v_[string tolower $pin] [string tolower $pin] 0 [expr {$value * $vdd}]"
    }
    lappend lines ".control" "op" "let total = -i(v_d) - i(v_i)" "echo LEAK \$&total" "quit" ".endc" ".end"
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
