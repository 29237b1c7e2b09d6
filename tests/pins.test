source [file join [file dirname [file normalize [info script]]] common.tcl]

# inv_1 is 1.38 um wide
set width 1.38

test pin-lowest {the lowest pin row, 0.51 um, is accepted} -body {
    outcome {ks::check_pin $template A {0.23 0.51} $width}
} -result ok

test pin-highest {the highest pin row, 3.57 um, is accepted} -body {
    outcome {ks::check_pin $template A {1.15 3.57} $width}
} -result ok

test pin-row-below {a pin one row below the lowest is rejected} -body {
    outcome {ks::check_pin $template A {0.23 0.17} $width}
} -match glob -result {*outside the pin rows*}

test pin-row-above {a pin one row above the highest is rejected} -body {
    outcome {ks::check_pin $template A {0.23 3.91} $width}
} -match glob -result {*outside the pin rows*}

test pin-off-x {a pin half a column off is rejected} -body {
    outcome {ks::check_pin $template A {0.46 1.87} $width}
} -match glob -result {*x 0.46 um is off the pin grid*}

test pin-off-y {a pin on the 0.34 um grid of the old proposal is rejected} -body {
    outcome {ks::check_pin $template A {0.23 1.70} $width}
} -match glob -result {*y 1.70 um is off the pin grid*}

test pin-right-edge {a pin in the next cell's first column is rejected} -body {
    outcome {ks::check_pin $template A {1.61 1.87} $width}
} -match glob -result {*too close to the right edge*}

test pin-garbled {a pin position that is no x y pair is rejected} -body {
    outcome {ks::check_pin $template A {0.23} $width}
} -match glob -result {*is not an x y pair*}

test pin-table {a table with a pin one row below the lowest is rejected} -body {
    outcome {ks::read_table [case_path table_pin_off] $template}
} -match glob -result {*pin A: y 0.17 um is outside the pin rows*}

test pin-access-at-spacing {met1 of another net 0.14 um right of the pad leaves the pin reachable} -body {
    outcome {ks::check_pin_access A {1.15 1.87} {X {{met1 1.435 1.0 1.6 2.5}}}}
} -result ok

test pin-access-past-spacing {met1 of another net 0.135 um right of the pad blocks the pin} -body {
    outcome {ks::check_pin_access A {1.15 1.87} {X {{met1 1.43 1.0 1.6 2.5}}}}
} -result {pin A: met1 of X at {1.43 1.0 1.6 2.5} leaves no room for a met1 pad on the pin}

test pin-access-below {met1 of another net 0.135 um below the pad blocks the pin} -body {
    outcome {ks::check_pin_access A {1.15 1.87} {X {{met1 0.5 1.4 2.0 1.62}}}}
} -match glob -result {pin A: met1 of X *}

test pin-access-corner {met1 diagonal from the pad is judged by its distance from the corner} -body {
    list [outcome {ks::check_pin_access A {1.15 1.87} {X {{met1 1.395 2.085 1.6 2.5}}}}] \
        [string match {pin A: met1 of X*} [outcome {ks::check_pin_access A {1.15 1.87} {X {{met1 1.385 2.075 1.6 2.5}}}}]]
} -result {ok 1}

test pin-access-own-net {met1 of the pin's own net over the pin is allowed} -body {
    outcome {ks::check_pin_access A {1.15 1.87} {A {{met1 0.5 1.6 2.0 2.1}}}}
} -result ok

test pin-access-li1 {li1 of another net does not block the met1 pad} -body {
    outcome {ks::check_pin_access A {1.15 1.87} {X {{li1 1.3 1.6 1.5 2.1}}}}
} -result ok

finish
