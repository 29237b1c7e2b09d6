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

finish
