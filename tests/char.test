source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {corners plan deck measure libread characterise} {
    source [file join $root char $part.tcl]
}
set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
set typical [dict get $corners tt_025C_1v80]

# worst pick

test number-not-finite {nan and inf are no figures, though Tcl takes them as doubles} -body {
    lmap text {nan -nan NaN inf -Inf 1e400 1.5e-15} {outcome {ks::number $text figure}}
} -result {{ngspice output: figure is 'nan', not a number} {ngspice output: figure is '-nan', not a number} {ngspice output: figure is 'NaN', not a number} {ngspice output: figure is 'inf', not a number} {ngspice output: figure is '-Inf', not a number} {ngspice output: figure is '1e400', not a number} ok}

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

# table assembly

set inverter [ks::cell_plan {name inv_1 ports {A Y VGND VPWR} function {Y !A}}]

# Records of inv_1's two cases on one grid, in the shape ks::read_log returns. Delays
# and slews step with the point, and the energy above the load's own charge is 2 fJ per
# step of slew (rise) or load (fall) at 2 V.
proc synthetic_records {tag slews loads} {
    set records [dict create arc {} leak {0 1e-9 1 3e-9}]
    foreach c {0 1} {
        for {set s 0} {$s < [llength $slews]} {incr s} {
            for {set l 0} {$l < [llength $loads]} {incr l} {
                set load [lindex $loads $l]
                set supply [expr {$c == 0 ? -0.001e-12 * ($l + 1) : -($load * 2 + 0.001 * ($s + 1)) * 1e-12}]
                dict set records arc [list $tag 0 $c $s $l] [dict create window 1e-9 \
                    delay [expr {(0.1 * ($s + 1) + 0.01 * ($l + 1) + $c) * 1e-9}] \
                    at_low 1e-9 at_high [expr {(1 + 0.05 * ($s + 1) + 0.02 * ($l + 1)) * 1e-9}] \
                    supply_charge $supply input_charge [expr {($c + 1) * ($s + 1) * 1e-15}]]
            }
        }
    }
    return $records
}

proc rounded {table} {
    lmap row $table {lmap value $row {format %.6g $value}}
}

test reduce-tables {two slews by three loads give exact tables of that shape} -body {
    set grid {slews {0.1 0.4} loads {0.01 0.02 0.04}}
    set result [ks::reduce [synthetic_records base {0.1 0.4} {0.01 0.02 0.04}] $inverter {name test vdd 2.0} base $grid]
    set tables [dict get [lindex [dict get $result arcs] 0] tables]
    set lines {}
    foreach name {cell_fall cell_rise fall_transition rise_transition fall_power rise_power} {
        lappend lines $name [rounded [dict get $tables $name]]
    }
    lappend lines pins [dict get $result pins A] leakage [dict get $result leakage]
} -result {cell_fall {{0.11 0.12 0.13} {0.21 0.22 0.23}} cell_rise {{1.11 1.12 1.13} {1.21 1.22 1.23}} fall_transition {{0.07 0.09 0.11} {0.12 0.14 0.16}} rise_transition {{0.07 0.09 0.11} {0.12 0.14 0.16}} fall_power {{0.001996 0.003996 0.005996} {0.001996 0.003996 0.005996}} rise_power {{0.001996 0.001996 0.001996} {0.003996 0.003996 0.003996}} pins {rise 0.001 fall 0.002} leakage {{{A 0} 2.0} {{A 1} 6.0}}}

test reduce-missing-point {a grid point without a record fails} -body {
    set records [synthetic_records base {0.1 0.4} {0.01 0.02 0.04}]
    dict unset records arc {base 0 1 1 2}
    outcome {ks::reduce $records $inverter {name test vdd 2.0} base {slews {0.1 0.4} loads {0.01 0.02 0.04}}}
} -result {ngspice output: no record for arc point base 0 1 1 2}

# One run of the refined grid {0.1 0.2 0.4} by {0.01 0.02 0.04}: every record's delay
# is 100 times the run number plus 10 times the slew's index plus the load's, and 0.5
# more for the second case
proc run_records {number name grids leak} {
    set slews {0.1 0.2 0.4}
    set loads {0.01 0.02 0.04}
    set records [dict create arc {} leak $leak]
    foreach {tag grid} $grids {
        foreach c {0 1} {
            set s 0
            foreach slew [dict get $grid slews] {
                set l 0
                foreach load [dict get $grid loads] {
                    set value [expr {100 * $number + 10 * [lsearch $slews $slew] + [lsearch $loads $load] + 0.5 * $c}]
                    dict set records arc [list $tag 0 $c $s $l] [dict create window 1e-9 delay $value \
                        at_low 0.0 at_high 0.0 supply_charge 0.0 input_charge 0.0]
                    incr l
                }
                incr s
            }
        }
    }
    return [dict create name $name grids $grids records $records]
}

set first_run [run_records 1 first.txt {base {slews {0.1 0.4} loads {0.01 0.04}} probe {slews 0.2 loads 0.01}} {0 1e-9 1 2e-9}]
# the refined run repeats the point at 0.1 ns and 0.01 pF, where the first run must win
set refined_run [run_records 2 refined.txt {row0 {slews 0.1 loads {0.01 0.02}} row1 {slews 0.2 loads {0.02 0.04}} row2 {slews 0.4 loads 0.02}} {0 5e-9 1 6e-9}]
set refined_grid {slews {0.1 0.2 0.4} loads {0.01 0.02 0.04}}

proc delays {records c} {
    set table {}
    foreach s {0 1 2} {
        lappend table [lmap l {0 1 2} {dict get $records arc [list refined 0 $c $s $l] delay}]
    }
    return $table
}

test assemble-two-runs {the refined grid takes each point from the first run that simulated it, and leakage from the last run} -body {
    set records [ks::assemble $inverter refined $refined_grid [list $first_run $refined_run]]
    list [delays $records 0] [delays $records 1] [dict get $records leak]
} -result {{{100.0 201.0 102.0} {110.0 211.0 212.0} {120.0 221.0 122.0}} {{100.5 201.5 102.5} {110.5 211.5 212.5} {120.5 221.5 122.5}} {0 5e-9 1 6e-9}}

test assemble-missing-first {a point missing from the first run's log fails} -body {
    set run $first_run
    dict unset run records arc {base 0 1 1 1}
    outcome {ks::assemble $inverter refined $refined_grid [list $run $refined_run]}
} -result {ngspice output first.txt: no record for arc 0 case 1 at slew 0.4 ns and load 0.04 pF (KS arc base 0 1 1 1)}

test assemble-missing-refined {a point missing from the refined run's log fails} -body {
    set run $refined_run
    dict unset run records arc {row1 0 0 0 1}
    outcome {ks::assemble $inverter refined $refined_grid [list $first_run $run]}
} -result {ngspice output refined.txt: no record for arc 0 case 0 at slew 0.2 ns and load 0.04 pF (KS arc row1 0 0 0 1)}

test assemble-unsimulated {a grid point that no run simulated fails} -body {
    outcome {ks::assemble $inverter refined {slews {0.1 0.2 0.4} loads {0.01 0.02 0.04 0.08}} [list $first_run $refined_run]}
} -result {no run simulated arc 0 case 0 at slew 0.1 ns and load 0.08 pF}

test missing-loads {the loads of a slew that no grid of the first run holds} -body {
    set grids [dict get $first_run grids]
    list [ks::missing_loads $grids 0.1 {0.01 0.02 0.04}] [ks::missing_loads $grids 0.2 {0.01 0.02 0.04}] \
        [ks::missing_loads $grids 0.40 {0.01 0.04}]
} -result {0.02 {0.02 0.04} {}}

# characterisation stages on the logs in tests/cases

# A stage's folder in a scratch copy of build/char/inv_1/tt_025C_1v80: the first run's
# grid.tcl and log, then the refined run's, each left out when its name is empty
proc stage_setup {first_log {refined_log {}} {refined_grid char_refined_grid.tcl}} {
    set setup [ks::char_setup $::root inv_1 tt_025C_1v80]
    set work [file join [temporaryDirectory] char_stage]
    file delete -force $work
    dict set setup work $work
    dict set setup netlist [file join $::cases inv_stuck.spice]
    foreach {stage grid log} [list first char_first_grid.tcl $first_log refined $refined_grid $refined_log] {
        file mkdir [file join $work $stage]
        if {$grid ne ""} {
            file copy [file join $::cases $grid] [file join $work $stage grid.tcl]
        }
        if {$log ne ""} {
            file copy [file join $::cases $log] [file join $work $stage ngspice.txt]
        }
    }
    return $setup
}

proc stage_cleanup {} {
    file delete -force [file join [temporaryDirectory] char_stage]
}

proc deck_counts {path} {
    set text [ks::read_text $path deck]
    list [regexp -all -line {^tran } $text] [regexp -all -line {^op$} $text]
}

test first-stage {the first stage clears the folder and writes the base grid with both probes} -body {
    set setup [stage_setup {}]
    dict set setup grid {slews {0.1 0.2 0.4 0.8} loads {0.01 0.02 0.04 0.08}}
    set work [dict get $setup work]
    ks::write_text [file join $work results.tcl] stale
    ks::char_first $setup
    list [file exists [file join $work results.tcl]] [file exists [file join $work refined]] \
        [string equal [ks::read_text [file join $work first grid.tcl] grid] [ks::read_text [file join $cases char_first_grid.tcl] grid]] \
        [deck_counts [file join $work first deck.sp]] [file isfile [file join $work first .spiceinit]]
} -cleanup stage_cleanup -result {0 0 1 {68 2} 1}

test refine-stage {bends at slew 0.2828 and load 0.02828 add both, and the deck holds only the three points the first run left out} -body {
    set setup [stage_setup char_first.txt]
    ks::char_refine $setup
    set folder [file join [dict get $setup work] refined]
    list [string equal [ks::read_text [file join $folder grid.tcl] grid] [ks::read_text [file join $cases char_refined_grid.tcl] grid]] \
        [deck_counts [file join $folder deck.sp]] [file isfile [file join $folder .spiceinit]]
} -cleanup stage_cleanup -result {1 {6 2} 1}

test refine-nothing-added {without a bend the refined deck holds only the leakage states} -body {
    set setup [stage_setup char_first_flat.txt]
    ks::char_refine $setup
    set folder [file join [dict get $setup work] refined]
    set run [ks::load_dict [file join $folder grid.tcl] grid]
    list [dict get $run grids] [dict get $run added] [deck_counts [file join $folder deck.sp]]
} -cleanup stage_cleanup -result {{} {slews {} loads {}} {0 2}}

test refine-garbled {a garbled first log fails the refine stage} -body {
    outcome {ks::char_refine [stage_setup char_first_garbled.txt]}
} -cleanup stage_cleanup -result {first run: ngspice output: delay of arc point base 0 0 1 1 is '2.5e-1O', not a number}

test refine-missing {a missing first log fails the refine stage} -body {
    outcome {ks::char_refine [stage_setup {}]}
} -cleanup stage_cleanup -match glob -result {first run: ngspice output */char_stage/first/ngspice.txt: no such file}

test results-stage {the results take the points the probes missed from the refined run and the rest from the first} -body {
    set setup [stage_setup char_first.txt char_refined.txt]
    ks::char_results $setup
    set result [ks::read_text [file join [dict get $setup work] results.tcl] results]
    set tables [dict get [lindex [dict get $result arcs] 0] tables]
    list [dict get $result slews] [dict get $result loads] [dict get $result added] \
        [rounded [dict get $tables cell_fall]] [rounded [dict get $tables rise_transition]] \
        [dict get $result leakage] [dict get $result cell]
} -cleanup stage_cleanup -result {{0.1 0.2 0.2828 0.4 0.8} {0.01 0.02 0.02828 0.04 0.08} {slews 0.2828 loads 0.02828} {{0.15 0.2 0.2614 0.3 0.5} {0.2 0.25 0.3114 0.35 0.55} {0.2614 0.3114 0.3528 0.4114 0.6114} {0.3 0.35 0.4114 0.45 0.65} {0.5 0.55 0.6114 0.65 0.85}} {{0.13 0.21 0.27624 0.37 0.69} {0.16 0.24 0.30624 0.4 0.72} {0.18484 0.26484 0.33108 0.42484 0.74484} {0.22 0.3 0.36624 0.46 0.78} {0.34 0.42 0.48624 0.58 0.9}} {{{A 0} 0.18} {{A 1} 0.36}} inv_1}

test results-garbled {a garbled refined log fails the results stage} -body {
    outcome {ks::char_results [stage_setup char_first.txt char_refined_garbled.txt]}
} -cleanup stage_cleanup -result {refined run: ngspice output: leakage of state 1 is '2e-1O', not a number}

test results-missing {a missing refined log fails the results stage} -body {
    outcome {ks::char_results [stage_setup char_first.txt]}
} -cleanup stage_cleanup -match glob -result {refined run: ngspice output */char_stage/refined/ngspice.txt: no such file}

test results-missing-first {a missing first log fails the results stage} -body {
    outcome {ks::char_results [stage_setup {} char_refined.txt]}
} -cleanup stage_cleanup -match glob -result {first run: ngspice output */char_stage/first/ngspice.txt: no such file}

test results-no-grid {a refined run without its grid file fails the results stage} -body {
    outcome {ks::char_results [stage_setup char_first.txt char_refined.txt {}]}
} -cleanup stage_cleanup -match glob -result {grids of the refined run */char_stage/refined/grid.tcl: no such file}

# PWL sources

# Times of a PWL list, and whether they rise strictly
proc pwl_times {points} {
    set times [lmap {time value} $points {set time}]
    set rising 1
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        if {$later <= $earlier} {
            set rising 0
        }
    }
    list $times $rising
}

test pwl-held {an input held at a constant has strictly increasing PWL times} -body {
    list [ks::pwl 1.8 1 1 0 1e-12] [pwl_times [ks::pwl 1.8 1 1 0 1e-12]]
} -result {{0 1.8 1e-12 1.8} {{0 1e-12} 1}}

test pwl-ramp {a ramp after a settling time has strictly increasing PWL times} -body {
    list [ks::pwl 1.8 0 1 1e-10 5e-10] [pwl_times [ks::pwl 1.8 0 1 1e-10 5e-10]]
} -result {{0 0 1e-10 0 6e-10 1.8} {{0 1e-10 6e-10} 1}}

test pwl-no-ramp {a ramp of no length fails} -body {
    outcome {ks::pwl 1.8 0 1 1e-10 0}
} -match glob -result {*the ramp must be positive*}

test pwl-before-zero {a ramp that starts before time 0 fails} -body {
    outcome {ks::pwl 1.8 0 1 -1e-12 1e-10}
} -match glob -result {*start at or after 0*}

test deck-pwl-rising {every PWL source of a written deck has strictly increasing times} -body {
    set path [file join [temporaryDirectory] pwl_deck.sp]
    set table {name nand2 ports {A B Y VGND VPWR} function {Y !(A&B)}}
    ks::write_deck $path nand2 $table $typical [ks::cell_plan $table] [file join $cases inv_stuck.spice] \
        $::env(PDK_ROOT) [list base {slews {0.01 1.5} loads {0.0005 0.12}}]
    set bad {}
    set count 0
    foreach line [split [ks::read_text $path deck] \n] {
        if {![regexp {\[pwl\] = \[ (.*) \]$} $line -> points]} continue
        incr count
        if {![lindex [pwl_times $points] 1]} {
            lappend bad $line
        }
    }
    file delete $path
    list [expr {$count > 0}] $bad
} -result {1 {}}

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

# One arc whose table is flat at the estimate. The slews, loads and probe point are
# exact in binary, so the interpolated estimate is the table value exactly and a miss
# equal to a limit is a real tie.
proc bend_flat {estimate simulated} {
    set row [list $estimate $estimate]
    set base [dict create slews {0.125 0.375} loads {0.01 0.03} \
        arcs [list [dict create tables [dict create cell_rise [list $row $row]]]]]
    set probe [dict create slews {0.25} loads {0.01} \
        arcs [list [dict create tables [dict create cell_rise [list [list $simulated]]]]]]
    ks::bends $base $probe slews
}

test bend-ns-tie {a miss of exactly 1 ps, far over 2% of its value, is not added} -body {
    bend_flat 0.0 0.001
} -result {}

test bend-percent-tie {a miss of exactly 2%, 1 ns against 50 ns, is not added} -body {
    bend_flat 51.0 50.0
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
