source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {corners plan deck measure libread} {
    source [file join $root char $part.tcl]
}
set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
set typical [dict get $corners tt_025C_1v80]

# worst pick

test worst-first {the greatest value is picked when it comes first} -body {
    ks::worst {0.30 0.10 0.20}
} -result 0.3

test worst-last {the greatest value is picked when it comes last} -body {
    ks::worst {0.10 0.20 0.30}
} -result 0.3

test worst-negative {negative delays are compared as numbers} -body {
    ks::worst {-0.02 -0.05}
} -result -0.02

test worst-empty {an empty list is an error, not a zero} -body {
    outcome {ks::worst {}}
} -result {no value to pick the worst from}

test worst-table-orders {each table point takes the worse case, in either order} -body {
    set first {{1 5} {3 2}}
    set second {{2 4} {3 7}}
    list [ks::worst_table [list $first $second]] [ks::worst_table [list $second $first]]
} -result {{{2.0 5.0} {3.0 7.0}} {{2.0 5.0} {3.0 7.0}}}

test worst-table-shapes {tables of different shapes are an error} -body {
    outcome {ks::worst_table {{{1 2}} {{1 2 3}}}}
} -result {tables of different shapes}

# ngspice output

test log-missing {a missing ngspice output fails} -body {
    outcome {ks::read_log [file join $cases ngspice_none.txt]}
} -match glob -result {*ngspice_none.txt: no such file*}

test log-missing-measure {a record with a measure missing fails} -body {
    outcome {ks::read_log [file join $cases ngspice_missing_measure.txt]}
} -match glob -result {*delay of arc point base 0 0 0 1 is '', not a number*}

test log-garbled {a record with a garbled number fails} -body {
    outcome {ks::read_log [file join $cases ngspice_garbled.txt]}
} -match glob -result {*at_high of arc point base 0 0 0 0 is '1.32e-1l', not a number*}

test log-truncated {an output cut off before its end record fails} -body {
    outcome {ks::read_log [file join $cases ngspice_truncated.txt]}
} -match glob -result {*did not finish*}

test log-no-crossing {an output that never crosses its threshold fails the characterisation} -body {
    set work [file join [temporaryDirectory] stuck]
    file delete -force $work
    file mkdir $work
    ks::write_spiceinit $work
    set table {name inv_1 ports {A Y VGND VPWR} function {Y !A}}
    set plan [ks::cell_plan $table]
    set grid {slews {0.1} loads {0.01}}
    ks::write_deck [file join $work deck.sp] inv_1 $table $typical $plan \
        [file join $cases inv_stuck.spice] $::env(PDK_ROOT) [list base $grid]
    catch {exec -ignorestderr sh -c "cd '$work' && ngspice -b deck.sp > out.txt 2>&1"}
    set records [outcome {ks::read_log [file join $work out.txt]}]
    file delete -force $work
    set records
} -match glob -result {*a measure is missing*}

# bends

test interpolate-hand {interpolation halfway in both indexes is the mean of four corners} -body {
    format %.6f [ks::interpolate {{1.0 2.0} {3.0 6.0}} {0.1 0.3} {0.01 0.03} 0.2 0.02]
} -result 3.000000

test interpolate-outside {a point outside the index is an error} -body {
    outcome {ks::interpolate {{1.0 2.0} {3.0 6.0}} {0.1 0.3} {0.01 0.03} 0.4 0.02}
} -match glob -result {*lies outside*}

# One arc whose base table interpolates to 1.0 ns at the probe point
proc bend_case {simulated} {
    set base [dict create slews {0.1 0.3} loads {0.01 0.03} \
        arcs [list [dict create tables [dict create cell_rise {{0.5 0.5} {1.5 1.5}}]]]]
    set probe [dict create slews {0.2} loads {0.01} \
        arcs [list [dict create tables [dict create cell_rise [list [list $simulated]]]]]]
    ks::bends $base $probe slews
}

test bend-past {a midpoint the table misses by 2.1% is added} -body {
    bend_case [expr {1.0 / 1.021}]
} -result 0.2

test bend-inside {a midpoint the table misses by 1.9% is not added} -body {
    bend_case [expr {1.0 / 1.019}]
} -result {}

test bend-small {a miss of 0.9 ps is not added whatever its share} -body {
    set base [dict create slews {0.1 0.3} loads {0.01 0.03} \
        arcs [list [dict create tables [dict create cell_rise {{0.0 0.0} {0.02 0.02}}]]]]
    set probe [dict create slews {0.2} loads {0.01} \
        arcs [list [dict create tables [dict create cell_rise {{0.0109}}]]]]
    ks::bends $base $probe slews
} -result {}

test bend-power-ignored {energy tables do not add index points} -body {
    set base [dict create slews {0.1 0.3} loads {0.01 0.03} \
        arcs [list [dict create tables [dict create rise_power {{0.5 0.5} {1.5 1.5}}]]]]
    set probe [dict create slews {0.2} loads {0.01} \
        arcs [list [dict create tables [dict create rise_power {{2.0}}]]]]
    ks::bends $base $probe slews
} -result {}

# plan

test plan-nand-sides {a NAND2 arc from A holds B high, and both arcs are negative unate} -body {
    set arcs [ks::static_arcs {ports {A B Y VGND VPWR} function {Y !(A&B)}}]
    lmap arc $arcs {list [dict get $arc from] [dict get $arc sense] [lsort -unique [lmap case [dict get $arc cases] {dict get $case side}]]}
} -result {{A negative_unate {{B 1}}} {B negative_unate {{A 1}}}}

test plan-bad-function {a function with a character outside Liberty's operators fails} -body {
    outcome {ks::function_expr {A + B}}
} -match glob -result {*has characters outside*}

# corners

test corners-read {the three corners of the limits are read} -body {
    lmap {name corner} $corners {list $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]}
} -result {{tt_025C_1v80 tt 1.80 25} {ss_100C_1v60 ss 1.60 100} {ff_100C_1v95 ff 1.95 100}}

test corners-garbled {a corner value that is neither string nor number fails} -body {
    outcome {ks::read_corners [file join $cases limits_garbled.toml]}
} -match glob -result {*vdd is neither a string nor a number*}

test corners-missing {a missing limits file fails} -body {
    outcome {ks::read_corners [file join $cases limits_none.toml]}
} -match glob -result {*no such file*}

# Liberty

test liberty-garbled {a Liberty file with an open group fails} -body {
    outcome {ks::parse_liberty [file join $cases liberty_garbled.lib]}
} -match glob -result {*not closed*}

test liberty-area {each cell's Liberty area is its width times 4.08 um at every corner} -body {
    set wrong {}
    foreach name [dict keys $corners] {
        set library [ks::parse_liberty [file join $root build lib keeperslice__$name.lib]]
        foreach cell {inv_1 tap_1} {
            set table [ks::read_table [file join $root cells $cell.tcl] $template]
            set expected [expr {[dict get $table sites] * 0.46 * 4.08}]
            set area [ks::attribute [ks::lib_cell_group $library $cell] area]
            if {abs($area - $expected) > 1e-6} {
                lappend wrong "$cell at $name: $area against $expected"
            }
        }
    }
    set wrong
} -result {}

test liberty-lookup-number {a table point is found by value, so 1.0 finds an index written as 1} -body {
    set group [list cell_rise timing {index_1 {"0.5, 1"} index_2 {"0.01, 0.02"} values {"1, 2", "3, 4"}} {}]
    ks::lib_lookup $group 1.0 0.02
} -result 4

test liberty-lookup-missing {a point that is not in the index is an error} -body {
    set group [list cell_rise timing {index_1 {"0.5, 1"} index_2 {"0.01, 0.02"} values {"1, 2", "3, 4"}} {}]
    outcome {ks::lib_lookup $group 0.7 0.02}
} -match glob -result {*has no point at slew 0.7*}

test verilog-garbled {the Verilog writer fails on a garbled Liberty file and writes nothing} -body {
    set out [file join [temporaryDirectory] inv_1.v]
    file delete $out
    set code [catch {exec tclsh [file join $root char verilog.tcl] [file join $cases liberty_garbled.lib] inv_1 $out 2>@1} message]
    list $code [file exists $out] [string match "*not closed*" $message]
} -result {1 0 1}

# Oxide capacitance of one model from the kit's model file: epsrox and toxe of its first card
proc oxide_capacitance {model} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -indices -nocase "\\.subckt\\s+$model\\s" $text where]} {
        error "no subcircuit $model in $path"
    }
    set text [string range $text [lindex $where 0] end]
    if {![regexp -nocase {toxe\s*=\s*([0-9.eE+-]+)} $text -> toxe]} {
        error "no toxe for $model"
    }
    set epsrox 3.9
    regexp -nocase {epsrox\s*=\s*([0-9.eE+-]+)} $text -> epsrox
    return [expr {$epsrox * 8.854e-12 / $toxe}]
}

test liberty-input-cap {inv_1's input capacitance at tt is within 30% of its gate area times the kit's oxide capacitance} -body {
    set table [ks::read_table [file join $root cells inv_1.tcl] $template]
    set hand 0.0
    dict for {device entry} [dict get $table devices] {
        set area [expr {[dict get $entry w] * [dict get $entry l] * 1e-12}]
        set hand [expr {$hand + $area * [oxide_capacitance [dict get $entry device]] * 1e12}]
    }
    set library [ks::parse_liberty [file join $root build lib keeperslice__tt_025C_1v80.lib]]
    set pin [lindex [ks::children [ks::lib_cell_group $library inv_1] pin] 0]
    set ratio [expr {[ks::attribute $pin capacitance] / $hand}]
    expr {$ratio > 0.7 && $ratio < 1.3 ? "within" : "ratio $ratio (hand [format %.4f $hand] pF)"}
} -result within

finish
