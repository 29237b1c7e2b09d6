source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char switch.tcl]

proc cell_table {name} {
    return [ks::read_table [file join $::root cells $name.tcl] $::template]
}

# One line per state: inputs, then the fast devices that are off and their class
proc summary {table} {
    set lines {}
    foreach {state solution} [ks::off_states $table] {
        lappend lines [list [ks::state_text $state] [dict get $solution fast]]
    }
    return $lines
}

# expressions

test truth-forms {the kit's and our ways of writing a state give the same truth over the input states} -body {
    lmap expression {A&!B !B&A (A&!B) (A&!B)|(!A&B) A^B} {
        ks::truth_list $expression {A B}
    }
} -result {{0 0 1 0} {0 0 1 0} {0 0 1 0} {0 1 1 0} {0 1 1 0}}

test truth-unknown-pin {an expression naming a pin without a value fails} -body {
    outcome {ks::truth_list A&C {A B}}
} -match glob -result {function 'A&C' cannot be evaluated: *}

test when-state {a when-string gives its single input state} -body {
    ks::when_state {!B&A} {A B}
} -result {A 1 B 0}

test when-state-partial {a when-string that holds in two states fails} -body {
    outcome {ks::when_state A {A B}}
} -match glob -result {*holds in 2 states*}

# inverter

test inv-states {inv_1 has no fast device, so none is off in either state} -body {
    summary [cell_table inv_1]
} -result {{A=0 {}} {A=1 {}}}

test inv-values {inv_1 with A=0 drives Y to 1 and leaves MN off} -body {
    set solution [ks::off_state [cell_table inv_1] {A 0}]
    list [dict get $solution values Y] [dict get $solution off] [dict get $solution floating]
} -result {1 MN {}}

# xor

test xor-hand-11 {xor2_1 with A=1 B=1, worked out from the table by hand} -body {
    set solution [ks::off_state [cell_table xor2_1] {A 1 B 1}]
    list [lmap net {Y AN BN M N1} {dict get $solution values $net}] [dict get $solution floating] \
        [dict get $solution off] [dict get $solution fast]
} -result {{0 0 0 0 0} N2 {MN3 MN4 MP1 MP2 MPA MPB} {MP1 full}}

test xor-hand-10 {xor2_1 with A=1 B=0 leaves MP4 off with Y and M both at 1} -body {
    set solution [ks::off_state [cell_table xor2_1] {A 1 B 0}]
    list [lmap net {Y AN BN M N1 N2} {dict get $solution values $net}] [dict get $solution fast]
} -result {{1 0 1 1 1 0} {MN2 full MNB full MP1 equal MP4 equal}}

test xor-states {every state of xor2_1 agrees with A^B} -body {
    summary [cell_table xor2_1]
} -result {{{A=0 B=0} {MN1 stacked MN2 stacked MNB full MP4 full}} {{A=0 B=1} {MN1 full}} {{A=1 B=0} {MN2 full MNB full MP1 equal MP4 equal}} {{A=1 B=1} {MP1 full}}}

test xor-wrong-function {a function that the devices do not build fails} -body {
    set table [cell_table xor2_1]
    dict set table function {Y !(A^B)}
    outcome {ks::off_states $table}
} -result {xor2_1 in state A=0 B=0: the devices give Y = 0, but Y = !(A^B) gives 1}

# garbled tables

test fight {a pfet gated by VGND fights the nfet when A=1} -body {
    set table [ks::read_table [case_path offstate_fight] $template]
    list [dict get [ks::solve_switches $table {A 0}] values Y] [outcome {ks::solve_switches $table {A 1}}]
} -result {1 {offstate_fight in state A=1: net Y is pulled to both VPWR and VGND}}

test unknown-gate {a gate net that nothing drives fails with its name} -body {
    outcome {ks::solve_switches [ks::read_table [case_path offstate_unknown_gate] $template] {A 0}}
} -result {offstate_unknown_gate in state A=0: no value for AX, Y, which an output or a gate needs}

test rail-short {an nfet from VPWR to VGND that A turns on fails} -body {
    set table [cell_table inv_1]
    dict set table devices MX {d VPWR g A s VGND device sky130_fd_pr__nfet_01v8}
    list [dict get [ks::solve_switches $table {A 0}] off] [outcome {ks::solve_switches $table {A 1}}]
} -result {{MN MX} {inv_1 in state A=1: VGND is held at 0 but VPWR reaches it through devices that are on}}

test missing-input {a state without every input fails} -body {
    outcome {ks::solve_switches [cell_table xor2_1] {A 1}}
} -result {xor2_1 in state A=1: input B has no value}

finish
