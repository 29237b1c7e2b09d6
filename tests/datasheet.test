source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {corners deck libread} {
    source [file join $root char $part.tcl]
}
source [file join $root char datasheet.tcl]

# A cell group of one inverter with the given limits; an empty value leaves it out
proc inverter {transition capacitance} {
    set input [expr {$transition eq "" ? {} : [list max_transition $transition]}]
    set output [list direction output]
    if {$capacitance ne ""} {
        lappend output max_capacitance $capacitance
    }
    return [list cell inv_1 {} [list [list pin A [concat {direction input} $input] {}] [list pin Y $output {}]]]
}

proc corners {typical slow fast} {
    return [dict create tt_025C_1v80 $typical ss_100C_1v60 $slow ff_100C_1v95 $fast]
}

# limits

test limits-rows {each pin gets its limit at every corner, in corner order} -body {
    ks::limit_rows [corners [inverter 1.5 0.12] [inverter 1.5 0.06] [inverter 1.5 0.12]]
} -result {{A {max_transition (ns)} 1.5 1.5 1.5} {Y {max_capacitance (pF)} 0.12 0.06 0.12}}

test limits-rows-swapped {unequal corners stay in their own columns} -body {
    ks::limit_rows [corners [inverter 1.5 0.06] [inverter 1.5 0.12] [inverter 1.5 0.12]]
} -result {{A {max_transition (ns)} 1.5 1.5 1.5} {Y {max_capacitance (pF)} 0.06 0.12 0.12}}

test limits-missing {an output with no max_capacitance at one corner fails} -body {
    outcome {ks::limit_rows [corners [inverter 1.5 0.12] [inverter 1.5 {}] [inverter 1.5 0.12]]}
} -match glob -result {*ss_100C_1v60*max_capacitance*}

test limits-garbled {a garbled max_transition fails} -body {
    outcome {ks::limit_rows [corners [inverter 1.5 0.12] [inverter 1.5 0.12] [inverter 1.5O 0.12]]}
} -result {Liberty ff_100C_1v95: max_transition of pin A is '1.5O', not a number}

# size beside the nearest kit cell

test macro-size-own-block {the size comes from the named macro, not the first in the file} -body {
    list [ks::read_macro_size [file join $root tests cases datasheet_two_macros.lef] second_1] \
        [ks::read_macro_size [file join $root tests cases datasheet_two_macros.lef] first_1]
} -result {{2.760 2.720} {1.380 2.720}}

test macro-size-missing {a macro that the file lacks fails} -body {
    outcome {ks::read_macro_size [file join $root tests cases datasheet_two_macros.lef] nokit_1}
} -match glob -result {*no macro nokit_1}

test macro-size-garbled {a garbled SIZE fails} -body {
    outcome {ks::read_macro_size [file join $root tests cases datasheet_two_macros.lef] garbled_1}
} -match glob -result {*no SIZE of garbled_1}

test size-comparison {the area ratio is ours over the kit cell's} -body {
    ks::size_comparison dom_ao21_1_fast 3.22 4.08 sky130_fd_sc_hd__a21o_1 2.760 2.720
} -result {dom_ao21_1_fast is 3.22 um wide against 2.760 um for sky130_fd_sc_hd__a21o_1, on a row 4.08 um high against 2.720 um, so it takes 1.75 times the area.}

# leakage beside the kit cell

set kit_lib [file join $root tests cases datasheet_kit.lib]
set xor_table [ks::read_table [file join $root cells xor2_1.tcl] $template]

test kit-states-by-value {kit states written otherwise and in another order meet ours by value} -body {
    ks::kit_leakage_columns $xor_table {!A&!B !A&B A&!B A&B} [ks::read_kit_leakage $kit_lib kit_xor2_1] kit_xor2_1
} -result {{1.00 {MN1, MN2, MNB (full supply), MP4 (full supply)}} {2.00 {MN1 (full supply)}} {3.00 {MN2 (full supply), MNB (full supply), MP1, MP4}} {4.00 {MP1 (full supply)}} {2.50 {}}}

test kit-states-our-order {the rows follow our states, whatever the kit's order} -body {
    lmap column [ks::kit_leakage_columns $xor_table {A&B A&!B !A&B !A&!B} \
            [ks::read_kit_leakage $kit_lib kit_xor2_1] kit_xor2_1] {lindex $column 0}
} -result {4.00 3.00 2.00 1.00 2.50}

test kit-missing-cell {a cell that the kit Liberty lacks fails} -body {
    outcome {ks::read_kit_leakage $kit_lib nokit_xor2_1}
} -match glob -result {kit Liberty *datasheet_kit.lib: no cell nokit_xor2_1}

test kit-no-states {a kit cell without leakage states fails} -body {
    outcome {ks::read_kit_leakage $kit_lib kit_inv_quiet}
} -match glob -result {kit Liberty *: cell kit_inv_quiet: no leakage states}

test kit-unit {a kit Liberty in another leakage unit fails} -body {
    outcome {ks::read_kit_leakage [file join $root tests cases datasheet_kit_pw.lib] kit_xor2_1}
} -match glob -result {*leakage_power_unit is 1pW, not 1nW}

test kit-no-counterpart {a state of ours that the kit cell lacks fails} -body {
    outcome {ks::kit_leakage_columns $xor_table {!A&!B !A&B A&!B A&B} \
        [ks::read_kit_leakage $kit_lib kit_xor2_three] kit_xor2_three}
} -result {kit_xor2_three has no leakage state that holds exactly where A&B of xor2_1 does}

test kit-two-counterparts {two kit states for one of ours fail} -body {
    outcome {ks::kit_leakage_columns $xor_table {!A&!B !A&B A&!B A&B} \
        [ks::read_kit_leakage $kit_lib kit_xor2_twice] kit_xor2_twice}
} -result {kit_xor2_twice has 2 leakage states that hold exactly where A&B of xor2_1 does}

test kit-xor2-1 {the kit's own xor2_1 at tt_025C_1v80} -body {
    ks::read_kit_leakage [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__tt_025C_1v80.lib] sky130_fd_sc_hd__xor2_1
} -result {states {!A&B 0.0033900000 !A&!B 0.0095263000 A&B 0.0025720000 A&!B 0.0016228000} mean 0.0042777740}

test off-devices-none {a state with no fast device off reads none} -body {
    ks::off_devices_text {}
} -result none

# falling arcs of a cell that a domino output drives

proc summary_variant {from to} {
    set path [file join $::root build test datasheet_summary.tcl]
    ks::write_text $path [string map [list $from $to] [ks::read_text [file join $::cases static_summary.tcl] summary]]
    return $path
}

test falling-rows {only the falling arcs are given, each against its falling-fast twin} -body {
    lrange [ks::falling_section [file join $cases static_summary.tcl] xor2_1] 4 end
} -result {{| arc | delay (ps) | with MP2, MN4, MPB fast (ps) | slow-down |} |---|---|---|---| {| B_fall | 150.0 | 120.0 | +25.0% |} {| B_fall_A | 300.0 | 250.0 | +20.0% |}}

test falling-other-cell {a summary of another cell fails} -body {
    outcome {ks::falling_section [file join $cases static_summary.tcl] xor2_1_mixed}
} -match glob -result {*is for xor2_1, not xor2_1_mixed*}

test falling-swapped {a summary whose first two cells are swapped fails} -body {
    outcome {ks::falling_section [summary_variant "code drawn" "code other"] xor2_1}
} -match glob -result {*are not the drawn one and its falling-fast twin*}

test falling-missing-key {a summary without the falling-only devices fails} -body {
    outcome {ks::falling_section [summary_variant "fall_only" "fall_none"] xor2_1}
} -match glob -result {*no fall_only*}

test falling-no-delay {a falling arc that never switched fails} -body {
    outcome {ks::falling_section [summary_variant "B_fall 120.0" "B_fall none"] xor2_1}
} -match glob -result {*falling arc B_fall has no delay*}

test falling-garbled {a summary that is not a dict fails} -body {
    outcome {ks::falling_section [summary_variant "cell xor2_1 " "cell "] xor2_1}
} -match glob -result {*not a dict*}

test falling-missing-file {a missing summary fails} -body {
    outcome {ks::falling_section [file join $cases nokit_summary.tcl] xor2_1}
} -match glob -result {*no such file*}

finish
