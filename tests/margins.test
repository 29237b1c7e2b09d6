source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root study margins run.tcl]

set limits [file join $cases margins_limits.toml]
set corners [ks::read_corners $limits]
set owed [margins::read_owed $root [file join $cases margins_library.toml]]
set work [makeDirectory margins_work]

# A copy of the page's runs, each log under signoff's name. The cases keep them as
# run.txt because the repository ignores *.log files.
proc page_copy {} {
    set folder [file join $::work runs]
    file delete -force $folder
    file copy [file join $::cases margins_page] $folder
    foreach bench [glob -types d -directory $folder *] {
        foreach run [glob -types d -directory $bench */*] {
            file rename [file join $run run.txt] [file join $run run.log]
        }
    }
    return $folder
}

proc collect {folder {owed ""}} {
    if {$owed eq ""} {
        set owed $::owed
    }
    return [margins::collect $folder $::limits $owed]
}

# Every line of one cell's figures taken out of each run log of a target folder
proc drop_cell {folder cell} {
    foreach log [glob -directory $folder */run.log] {
        set lines [split [ks::read_text $log "run log"] \n]
        set kept [lmap line $lines {if {[string match *_$cell* $line]} continue else {set line}}]
        set handle [open $log w]
        puts -nonewline $handle [join $kept \n]
        close $handle
    }
}

# One run of a folder name, with figures of one name given as cell value pairs
proc run {name figure args} {
    set run [margins::parse_run $name $::corners]
    dict set run figures $figure [dict create {*}$args]
    return $run
}

proc worst_of {runs figure cell bound} {
    lassign [margins::worst $runs $figure $cell $bound] value at
    return [list $value [lmap run $at {dict get $run name}]]
}

proc place_log {folder case} {
    file copy -force [file join $::cases $case] [file join $folder run.log]
}

# worst figure across runs

test margins-worst-min-orders {a min row takes the lowest figure, whichever run holds it and in whatever order} -body {
    set a [run ss_100C_1v60_temp_-40 dyn_min_pct X 97.5]
    set b [run ss_100C_1v60_temp_100 dyn_min_pct X 96.25]
    set c [run ss_100C_1v60_temp_-40 dyn_min_pct X 96.25]
    set d [run ss_100C_1v60_temp_100 dyn_min_pct X 97.5]
    list [worst_of [list $a $b] dyn_min_pct X min] [worst_of [list $b $a] dyn_min_pct X min] \
        [worst_of [list $c $d] dyn_min_pct X min] [worst_of [list $d $c] dyn_min_pct X min]
} -result {{96.25 ss_100C_1v60_temp_100} {96.25 ss_100C_1v60_temp_100} {96.25 ss_100C_1v60_temp_-40} {96.25 ss_100C_1v60_temp_-40}}

test margins-worst-max-orders {a max row takes the highest figure, whichever run holds it and in whatever order} -body {
    set a [run tt_025C_1v80 fall_ps X 143.681]
    set b [run ss_100C_1v60 fall_ps X 149.154]
    set c [run tt_025C_1v80 fall_ps X 149.154]
    set d [run ss_100C_1v60 fall_ps X 143.681]
    list [worst_of [list $a $b] fall_ps X max] [worst_of [list $b $a] fall_ps X max] \
        [worst_of [list $c $d] fall_ps X max] [worst_of [list $d $c] fall_ps X max]
} -result {{149.154 ss_100C_1v60} {149.154 ss_100C_1v60} {149.154 tt_025C_1v80} {149.154 tt_025C_1v80}}

test margins-worst-numeric {figures compare as numbers, not as text} -body {
    set a [run tt_025C_1v80 fall_ps X 1.5e2]
    set b [run ss_100C_1v60 fall_ps X 99.5]
    list [worst_of [list $a $b] fall_ps X max] [worst_of [list $b $a] fall_ps X min]
} -result {{1.5e2 tt_025C_1v80} {99.5 ss_100C_1v60}}

test margins-worst-tie {a tie keeps every run that gives the worst figure} -body {
    set a [run tt_025C_1v80_temp_-40_vdd_1.4 errors X 1]
    set b [run ss_100C_1v60_temp_-40_vdd_1.4 errors X 1]
    set c [run ss_100C_1v60_temp_100_vdd_1.4 errors X 0]
    list [worst_of [list $a $b $c] errors X max] [worst_of [list $c $b $a] errors X min]
} -result {{1 {tt_025C_1v80_temp_-40_vdd_1.4 ss_100C_1v60_temp_-40_vdd_1.4}} {0 ss_100C_1v60_temp_100_vdd_1.4}}

test margins-worst-sample-orders {the worst sample is the lowest for a min row and the highest for a max row, in either order} -body {
    set one [run ss_100C_1v60_sample_1 fall_ps X 151.691]
    set two [run ss_100C_1v60_sample_2 fall_ps X 155.166]
    list [worst_of [list $one $two] fall_ps X max] [worst_of [list $two $one] fall_ps X max] \
        [worst_of [list $one $two] fall_ps X min] [worst_of [list $two $one] fall_ps X min]
} -result {{155.166 ss_100C_1v60_sample_2} {155.166 ss_100C_1v60_sample_2} {151.691 ss_100C_1v60_sample_1} {151.691 ss_100C_1v60_sample_1}}

test margins-run-order {runs sort by corner as in the limits, then temperature, supply and sample} -body {
    set names {ss_100C_1v60_sample_2 ss_100C_1v60_temp_-40 tt_025C_1v80_temp_100_vdd_1.28 ss_100C_1v60_sample_10 tt_025C_1v80_temp_-40_vdd_1.4 ss_100C_1v60}
    set runs [margins::sort_runs [lmap name $names {margins::parse_run $name $corners}] $corners]
    lmap run $runs {dict get $run name}
} -result {tt_025C_1v80_temp_-40_vdd_1.4 tt_025C_1v80_temp_100_vdd_1.28 ss_100C_1v60_temp_-40 ss_100C_1v60 ss_100C_1v60_sample_2 ss_100C_1v60_sample_10}

# headroom

test margins-headroom-min {a min row's headroom is the figure minus the limit, negative just below it} -body {
    list [margins::amount [margins::headroom min 95 99.9964] 99.9964 95] \
        [margins::amount [margins::headroom min 95 94.999] 94.999 95] \
        [margins::amount [margins::headroom min 95 95.000] 95.000 95]
} -result {4.9964 -0.001 0.000}

test margins-headroom-max {a max row's headroom is the limit minus the figure, negative just above it} -body {
    list [margins::amount [margins::headroom max 500 149.154] 149.154 500] \
        [margins::amount [margins::headroom max 500 500.001] 500.001 500] \
        [margins::amount [margins::headroom max 0 1] 1 0]
} -result {350.846 -0.001 -1}

test margins-headroom-bound {a bound other than min or max fails} -body {
    outcome {margins::headroom typ 95 96}
} -result {bound typ is neither min nor max}

# run folders and logs

test margins-folder-names {a folder names its corner, then temperature, supply and sample} -body {
    lmap name {ff_100C_1v95 tt_025C_1v80_temp_-40_vdd_1.4 ss_100C_1v60_sample_7} {
        set run [margins::parse_run $name [ks::read_corners [file join $root signoff keeperslice.limits.toml]]]
        list [dict get $run corner] [dict get $run temp] [dict get $run vdd] [dict get $run sample] [dict get $run named_vdd]
    }
} -result {{ff_100C_1v95 100 1.95 {} 0} {tt_025C_1v80 -40 1.4 {} 1} {ss_100C_1v60 100 1.60 7 0}}

test margins-folder-garbled {a folder name that cannot be read fails} -body {
    list [outcome {margins::parse_run ss_100C_1v60_hot $corners}] \
        [outcome {margins::parse_run ss_100C_1v60_sample_0 $corners}] \
        [outcome {margins::parse_run nokit_025C_1v80 $corners}]
} -result {{run folder ss_100C_1v60_hot: cannot read '_hot' after the corner} {run folder ss_100C_1v60_sample_0: cannot read '_sample_0' after the corner} {run folder nokit_025C_1v80: no corner of the limits}}

test margins-folder-garbled-page {a run folder of the page that cannot be read fails} -body {
    set folder [page_copy]
    file rename [file join $folder evaluate nominal ss_100C_1v60_temp_-40] [file join $folder evaluate nominal ss_100C_1v60_cold]
    outcome {collect $folder}
} -result {run folder ss_100C_1v60_cold: cannot read '_cold' after the corner}

test margins-log-garbled {a figure of ours that is not a number fails} -body {
    set folder [page_copy]
    set run [file join $folder evaluate nominal ss_100C_1v60_temp_-40]
    place_log $run margins_garbled.txt
    set first [outcome {collect $folder}]
    place_log $run margins_nan.txt
    set second [outcome {collect $folder}]
    place_log $run margins_unreadable.txt
    set third [outcome {collect $folder}]
    place_log $run margins_twice.txt
    list $first $second $third [outcome {collect $folder}]
} -match glob -result {{run log */ss_100C_1v60_temp_-40/run.log: fall_ps_dom_and2_1_mixed is '12l.07', not a number} {run log */ss_100C_1v60_temp_-40/run.log: fall_ps_dom_and2_1_mixed is 'nan', not a number} {run log */ss_100C_1v60_temp_-40/run.log: cannot read 'fall_ps_dom_and2_1_mixed 121.07'} {run log */ss_100C_1v60_temp_-40/run.log: fall_ps_dom_and2_1_mixed is printed twice}}

test margins-log-missing-cell {a log without the figure of a cell that the other runs print fails} -body {
    set folder [page_copy]
    place_log [file join $folder evaluate nominal ss_100C_1v60_temp_100] margins_missing_cell.txt
    outcome {collect $folder}
} -match glob -result {run log */evaluate/nominal/ss_100C_1v60_temp_100/run.log: no fall_ps_dom_and2_1_mixed, which other runs print}

test margins-log-no-figure {a log with no figure of the row fails} -body {
    set folder [page_copy]
    place_log [file join $folder evaluate nominal ss_100C_1v60_temp_100] margins_no_figure.txt
    outcome {collect $folder}
} -match glob -result {run log */ss_100C_1v60_temp_100/run.log: no fall_ps_CELL figure}

test margins-log-missing {a run folder without its log fails} -body {
    set folder [page_copy]
    file delete [file join $folder charge_share nominal tt_025C_1v80 run.log]
    outcome {collect $folder}
} -match glob -result {run log */charge_share/nominal/tt_025C_1v80/run.log: no such file}

test margins-folder-empty {a target folder with no runs fails} -body {
    set folder [page_copy]
    foreach run [glob -types d -directory [file join $folder keeper_hold nominal] *] {
        file delete -force $run
    }
    outcome {collect $folder}
} -match glob -result {run folder */keeper_hold/nominal: no runs}

test margins-folder-missing {a target folder that is not there fails} -body {
    set folder [page_copy]
    file delete -force [file join $folder min_supply nominal]
    outcome {collect $folder}
} -match glob -result {signoff sim output */min_supply/nominal/sim.txt: no such file}

test margins-run-missing {a condition of a row with no run fails} -body {
    set folder [page_copy]
    file delete -force [file join $folder min_supply nominal ss_100C_1v60_temp_-40_vdd_1.28]
    outcome {collect $folder}
} -result {row min_supply_stretch: 0 runs at ss_100C_1v60, -40 C, 1.28 V, not one}

test margins-run-stray {a run that no row asks for fails} -body {
    set folder [page_copy]
    file copy [file join $folder keeper_hold nominal ss_100C_1v60] [file join $folder keeper_hold nominal tt_025C_1v80]
    outcome {collect $folder}
} -match glob -result {run folder */keeper_hold/nominal/tt_025C_1v80: no row of the keeper_hold bench runs there}

# mismatch samples

test margins-samples-gap {samples must run from 1 to their count} -body {
    set folder [page_copy]
    set spread [file join $folder evaluate mismatch]
    file rename [file join $spread ss_100C_1v60_sample_2] [file join $spread ss_100C_1v60_sample_3]
    outcome {collect $folder}
} -match glob -result {run folder */evaluate/mismatch: samples 1 and 3, not 1 to 2}

test margins-samples-one {a single sample fails} -body {
    set folder [page_copy]
    file delete -force [file join $folder keeper_hold mismatch ss_100C_1v60_sample_2]
    outcome {collect $folder}
} -match glob -result {run folder */keeper_hold/mismatch: 1 mismatch samples, fewer than 2}

test margins-samples-no-nominal {samples without a nominal run at their conditions fail} -body {
    set folder [page_copy]
    file delete -force [file join $folder evaluate mismatch ss_100C_1v60_temp_100]
    outcome {collect $folder}
} -match glob -result {run folder */evaluate/mismatch: 0 nominal runs at the conditions of the samples, not one}

test margins-samples-corner {samples at a corner that the row does not name fail} -body {
    set folder [page_copy]
    set spread [file join $folder keeper_hold mismatch]
    foreach name {ss_100C_1v60 ss_100C_1v60_sample_1 ss_100C_1v60_sample_2} {
        file rename [file join $spread $name] [file join $spread [string map {ss_100C_1v60 tt_025C_1v80} $name]]
    }
    outcome {collect $folder}
} -match glob -result {run folder */keeper_hold/mismatch: samples at tt_025C_1v80, which is not a corner of row keeper_hold}

# signoff's own output

test margins-sim-failed {a sim in which a run failed is refused} -body {
    set folder [page_copy]
    file copy -force [file join $cases margins_sim_failed.txt] [file join $folder keeper_hold mismatch sim.txt]
    outcome {collect $folder}
} -match glob -result {signoff sim output */keeper_hold/mismatch/sim.txt: keeper_hold ss_100C_1v60 mismatch: 1 of 2 runs failed: *}

test margins-sim-not-measured {a sim whose row was not measured is refused} -body {
    set folder [page_copy]
    file copy -force [file join $cases margins_sim_not_measured.txt] [file join $folder keeper_hold nominal sim.txt]
    outcome {collect $folder}
} -match glob -result {signoff sim output */keeper_hold/nominal/sim.txt: row keeper_hold is neither met nor missed}

test margins-sim-schematic {a sim on a schematic in place of a layout is refused} -body {
    set folder [page_copy]
    file copy -force [file join $cases margins_sim_schematic.txt] [file join $folder keeper_hold nominal sim.txt]
    outcome {collect $folder}
} -match glob -result {signoff sim output */keeper_hold/nominal/sim.txt: not every cell was simulated from its extracted layout}

# rows of the limits

test margins-rows-project {the page reads the five margin rows of the project's limits} -body {
    set path [file join $root signoff keeperslice.limits.toml]
    lmap row [margins::read_rows $path [ks::read_corners $path]] {
        list [dict get $row name] [dict get $row bound] [dict get $row limit] [dict get $row stretch] [dict get $row at]
    }
} -result {{keeper_hold min 95 0 {}} {evaluate max 500 0 {temp {-40 100}}} {charge_share max 10 0 {}} {min_supply max 0 0 {vdd 1.40 temp {-40 100}}} {min_supply_stretch max 0 1 {vdd 1.28 temp {-40 100}}}}

test margins-rows-at-garbled {an at table the page cannot read fails} -body {
    list [outcome {margins::parse_at {{vdd = 1.40, cload = 1}} at}] \
        [outcome {margins::parse_at {{temp = [-40, hot]}} at}] \
        [outcome {margins::parse_at {temp = [-40, 100]} at}]
} -result {{at sets cload, but the page reads only temp and vdd} {at temp holds 'hot', not a number} {at is not an inline table: temp = [-40, 100]}}

# drawn cells that each bench must run

test margins-owed-project {every drawn cell with logic owes min_supply, and every domino cell with an inner stack node all four benches} -body {
    margins::read_owed $root [file join $root signoff keeperslice.toml]
} -result {inv_1 min_supply tap_1 {} dom_ao21_1_fast {keeper_hold evaluate charge_share min_supply} dom_ao21_1_mixed {keeper_hold evaluate charge_share min_supply} dom_and2_1_mixed {keeper_hold evaluate charge_share min_supply} xor2_1 min_supply xor2_1_mixed min_supply}

test margins-owed-stack {a domino cell with its inputs in series owes charge_share, one with them in parallel does not} -body {
    lmap cell {dom_and2_1_fast dom_or2_1_fast} {
        set table [ks::read_table [file join $root cells $cell.tcl] $template]
        list [margins::inner_nodes $table] [margins::owed_benches $table]
    }
} -result {{N1 {keeper_hold evaluate charge_share min_supply}} {{} {keeper_hold evaluate min_supply}}}

test margins-cells-static-missing {a min_supply run without a drawn static cell fails} -body {
    set folder [page_copy]
    drop_cell [file join $folder min_supply nominal] xor2_1
    outcome {collect $folder}
} -match glob -result {run folder */min_supply/nominal: no figure of xor2_1, a drawn cell that the min_supply bench must run}

test margins-cells-domino-missing {a drawn domino cell that the benches leave out fails at the first of them} -body {
    set more $owed
    dict set more dom_ao21_1_mixed {keeper_hold evaluate charge_share min_supply}
    outcome {collect [page_copy] $more}
} -match glob -result {run folder */keeper_hold/nominal: no figure of dom_ao21_1_mixed, a drawn cell that the keeper_hold bench must run}

test margins-cells-stray {figures of a cell that is not drawn fail} -body {
    set fewer $owed
    dict unset fewer inv_1
    outcome {collect [page_copy] $fewer}
} -match glob -result {run folder */min_supply/nominal: figures of inv_1, which is not a drawn cell}

test margins-library-garbled {a configuration whose drawn cells cannot be read fails} -body {
    lmap case {margins_limits.toml margins_library_unquoted.toml margins_library_twice.toml margins_library_unknown.toml} {
        outcome {margins::read_owed $root [file join $cases $case]}
    }
} -match glob -result {{configuration */margins_limits.toml: no cells in one \[library\] table} {configuration */margins_library_unquoted.toml line 3: cells holds xor2_1, not a quoted cell name} {configuration */margins_library_twice.toml line 3: cells names inv_1 twice} {cell table */cells/nand9_1.tcl: no such file}}

# the charge_share edge

test margins-charge-share-slew {the top input of charge_share ramps at the fastest slew of the Liberty index} -body {
    set bench [ks::read_text [file join $root benches charge_share.sp] bench]
    set grid [ks::load_dict [file join $root char grid.tcl] grid]
    set fastest [tcl::mathfunc::min {*}[dict get $grid slews]]
    list [regexp -line {^\.param slew = ([0-9.]+)n$} $bench -> slew] [expr {$slew == $fastest}] \
        [regexp -line {^\.param ramp = \{slew / 0\.6\}$} $bench] \
        [regexp -line {^vtop top 0 pwl\(0 0 \{top_at\} 0 \{top_at \+ ramp\} \{vdd\}\)$} $bench]
} -result {1 1 1 1}

# the page

test margins-page {the page from a fixed set of runs} -body {
    set expected [ks::read_text [file join $cases margins_page.md] "expected page"]
    set page "[margins::markdown [collect [page_copy]] {a test run}]\n"
    expr {$page eq $expected ? "same" : $page}
} -result same

removeDirectory margins_work
finish
