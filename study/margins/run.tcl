# Dynamic margins from the copied signoff runs: tclsh study/margins/run.tcl page OUT

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root gen table.tcl]
source [file join $root char corners.tcl]

namespace eval margins {
    variable benches {keeper_hold evaluate charge_share min_supply}
    variable mismatch {keeper_hold evaluate}
}

# A number as ngspice prints it. Tcl alone would also take nan, inf and hex.
proc margins::is_decimal {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# TOML values of the spec rows

proc margins::split_top {text} {
    set parts {}
    set current ""
    set depth 0
    foreach char [split $text ""] {
        if {$char eq "\["} {
            incr depth
        } elseif {$char eq "\]"} {
            incr depth -1
        }
        if {$char eq "," && $depth == 0} {
            lappend parts [string trim $current]
            set current ""
            continue
        }
        append current $char
    }
    lappend parts [string trim $current]
    return $parts
}

proc margins::array_items {text what} {
    if {![regexp {^\[(.*)\]$} [string trim $text] -> inner] || [string trim $inner] eq ""} {
        error "$what is not a list of values: $text"
    }
    set items [margins::split_top $inner]
    if {"" in $items} {
        error "$what has an empty item: $text"
    }
    return $items
}

proc margins::numbers {items what} {
    foreach item $items {
        if {![margins::is_decimal $item]} {
            error "$what holds '$item', not a number"
        }
    }
    return $items
}

proc margins::parse_corners {text what corners} {
    set names {}
    foreach item [margins::array_items $text $what] {
        if {![regexp {^"([^"]+)"$} $item -> name]} {
            error "$what holds $item, not a quoted corner name"
        }
        if {![dict exists $corners $name]} {
            error "$what names $name, which is no corner of the limits"
        }
        lappend names $name
    }
    return $names
}

# at = {vdd = 1.40, temp = [-40, 100]}. A run folder names temp and vdd only.
proc margins::parse_at {text what} {
    if {![regexp {^\{(.*)\}$} [string trim $text] -> inner] || [string trim $inner] eq ""} {
        error "$what is not an inline table: $text"
    }
    set at [dict create]
    foreach part [margins::split_top $inner] {
        if {![regexp {^(\w+)\s*=\s*(.+)$} $part -> key value]} {
            error "$what cannot be read: $text"
        }
        if {$key ni {temp vdd}} {
            error "$what sets $key, but the page reads only temp and vdd"
        }
        if {[dict exists $at $key]} {
            error "$what sets $key twice"
        }
        set values [list $value]
        if {[string index $value 0] eq "\["} {
            set values [margins::array_items $value "$what $key"]
        }
        dict set at $key [margins::numbers $values "$what $key"]
    }
    return $at
}

# The spec rows of the margin benches, in the order of the limits file
proc margins::read_rows {path corners} {
    variable benches
    set limits [ks::read_spec_limits $path]
    set rows {}
    foreach table [ks::toml_tables $path {[[spec]]}] {
        set name [ks::toml_scalar $path $table name]
        if {![dict exists $table figure]} {
            error "limits $path: spec row $name has no figure"
        }
        set figure [ks::toml_scalar $path $table figure]
        if {![regexp {^(\w+)\.(\w+)$} $figure -> bench measure]} {
            error "limits $path: spec row $name has figure '$figure', not BENCH.NAME"
        }
        if {$bench ni $benches} continue

        set bounds [dict get $limits $name]
        if {[dict size $bounds] != 1} {
            error "limits $path: spec row $name has both a min and a max, and the page gives one headroom"
        }
        lassign $bounds bound limit
        set row [dict create name $name bench $bench figure $measure bound $bound limit $limit unit "" \
            stretch 0 corners [dict keys $corners] at {}]
        if {[dict exists $table unit]} {
            dict set row unit [ks::toml_scalar $path $table unit]
        }
        if {[dict exists $table stretch]} {
            set flag [lindex [dict get $table stretch] 0]
            if {$flag ni {true false}} {
                error "limits $path: spec row $name has stretch = $flag"
            }
            dict set row stretch [expr {$flag eq "true"}]
        }
        if {[dict exists $table corners]} {
            dict set row corners [margins::parse_corners [lindex [dict get $table corners] 0] \
                "limits $path: corners of spec row $name" $corners]
        }
        if {[dict exists $table at]} {
            dict set row at [margins::parse_at [lindex [dict get $table at] 0] "limits $path: at of spec row $name"]
        }
        lappend rows $row
    }
    foreach bench $benches {
        if {![llength [margins::bench_rows $rows $bench]]} {
            error "limits $path: no spec row reads the $bench bench"
        }
    }
    return $rows
}

proc margins::bench_rows {rows bench} {
    return [lmap row $rows {if {[dict get $row bench] eq $bench} {set row} else continue}]
}

# Drawn cells and the benches that must run them

proc margins::read_library {path} {
    set tables [ks::toml_tables $path {[library]}]
    if {[llength $tables] != 1 || ![dict exists [lindex $tables 0] cells]} {
        error "configuration $path: no cells in one \[library\] table"
    }
    lassign [dict get [lindex $tables 0] cells] value number
    set what "configuration $path line $number: cells"
    set cells {}
    foreach item [margins::array_items $value $what] {
        if {![regexp {^"(\w+)"$} $item -> cell]} {
            error "$what holds $item, not a quoted cell name"
        }
        if {$cell in $cells} {
            error "$what names $cell twice"
        }
        lappend cells $cell
    }
    return $cells
}

# Nets that only pull-down devices reach, such as N1 between A2 and A1
proc margins::inner_nodes {table} {
    set stack {}
    set elsewhere [dict get $table ports]
    dict for {device entry} [dict get $table devices] {
        if {[dict get $entry role] eq "pulldown"} {
            lappend stack [dict get $entry d] [dict get $entry s]
        } else {
            lappend elsewhere {*}[lmap terminal {d g s b} {dict get $entry $terminal}]
        }
    }
    return [lsort -unique [lmap net $stack {if {$net in $elsewhere} continue else {set net}}]]
}

# min_supply runs every cell with logic, keeper_hold and evaluate every domino cell,
# and charge_share every domino cell with an inner stack node
proc margins::owed_benches {table} {
    set owed {}
    if {[dict get $table kind] eq "domino"} {
        lappend owed keeper_hold evaluate
        if {[llength [margins::inner_nodes $table]]} {
            lappend owed charge_share
        }
    }
    if {[dict exists $table function]} {
        lappend owed min_supply
    }
    return $owed
}

# Drawn cell -> the benches that must print its figures, from the cell tables
proc margins::read_owed {root config} {
    set template [ks::read_template [file join $root template ks12t.tcl]]
    set owed [dict create]
    foreach cell [margins::read_library $config] {
        set table [ks::read_table [file join $root cells $cell.tcl] $template]
        dict set owed $cell [margins::owed_benches $table]
    }
    return $owed
}

# A bench that leaves out a drawn cell it must run fails here, so that a new cell
# cannot go unmeasured while the page says that every cell runs.
proc margins::check_cells {bench printed owed folder} {
    foreach cell $printed {
        if {![dict exists $owed $cell]} {
            error "run folder $folder: figures of $cell, which is not a drawn cell"
        }
    }
    dict for {cell benches} $owed {
        if {$bench in $benches && $cell ni $printed} {
            error "run folder $folder: no figure of $cell, a drawn cell that the $bench bench must run"
        }
    }
}

# Runs

# Conditions of one run from its folder, named by signoff CORNER[_temp_T][_vdd_V][_sample_N]
proc margins::parse_run {name corners} {
    set corner ""
    foreach known [dict keys $corners] {
        if {($name eq $known || [string match ${known}_* $name]) && [string length $known] > [string length $corner]} {
            set corner $known
        }
    }
    if {$corner eq ""} {
        error "run folder $name: no corner of the limits"
    }
    set rest [string range $name [string length $corner] end]
    set number {-?\d+(?:\.\d+)?}
    if {![regexp "^(?:_temp_($number))?(?:_vdd_($number))?(?:_sample_(\[1-9\]\\d*))?\$" $rest -> temp vdd sample]} {
        error "run folder $name: cannot read '$rest' after the corner"
    }
    set run [dict create name $name corner $corner sample $sample named_vdd [expr {$vdd ne ""}]]
    foreach key {temp vdd} {
        if {[set $key] eq ""} {
            dict set run $key [dict get $corners $corner $key]
        } else {
            dict set run $key [set $key]
        }
    }
    return $run
}

# Runs in a fixed order whatever order the folders are listed in: corner as in the
# limits, temperature, supply, then sample with the nominal run first
proc margins::compare_runs {corners first second} {
    set order [dict keys $corners]
    set a [lsearch -exact $order [dict get $first corner]]
    set b [lsearch -exact $order [dict get $second corner]]
    if {$a != $b} {
        return [expr {$a < $b ? -1 : 1}]
    }
    foreach key {temp vdd} {
        set a [dict get $first $key]
        set b [dict get $second $key]
        if {$a != $b} {
            return [expr {$a < $b ? -1 : 1}]
        }
    }
    set a [expr {[dict get $first sample] eq "" ? 0 : [dict get $first sample]}]
    set b [expr {[dict get $second sample] eq "" ? 0 : [dict get $second sample]}]
    return [expr {$a < $b ? -1 : $a > $b}]
}

proc margins::sort_runs {runs corners} {
    return [lsort -command [list margins::compare_runs $corners] $runs]
}

# figure_CELL = value lines of one run log: cell -> value, in the printed order
proc margins::read_figures {path figure} {
    set values [dict create]
    foreach line [split [ks::read_text $path "run log"] \n] {
        set line [string trim $line]
        if {![string match ${figure}_* $line]} continue
        if {![regexp "^${figure}_(\\w+)\\s*=\\s*(\\S+)\$" $line -> cell value]} {
            error "run log $path: cannot read '$line'"
        }
        if {![margins::is_decimal $value]} {
            error "run log $path: ${figure}_$cell is '$value', not a number"
        }
        if {[dict exists $values $cell]} {
            error "run log $path: ${figure}_$cell is printed twice"
        }
        dict set values $cell $value
    }
    if {[dict size $values] == 0} {
        error "run log $path: no ${figure}_CELL figure"
    }
    return $values
}

# Every run folder under one target's folder, with the figures of each name given.
# Every run must print the same cells.
proc margins::read_runs {folder figures corners} {
    if {![file isdirectory $folder]} {
        error "run folder $folder: no such folder"
    }
    set names [lsort [glob -nocomplain -types d -tails -directory $folder *]]
    if {![llength $names]} {
        error "run folder $folder: no runs"
    }
    set runs {}
    foreach name $names {
        set run [margins::parse_run $name $corners]
        foreach figure $figures {
            dict set run figures $figure [margins::read_figures [file join $folder $name run.log] $figure]
        }
        lappend runs $run
    }
    set runs [margins::sort_runs $runs $corners]

    foreach figure $figures {
        set cells {}
        foreach run $runs {
            foreach cell [dict keys [dict get $run figures $figure]] {
                if {$cell ni $cells} {
                    lappend cells $cell
                }
            }
        }
        foreach run $runs {
            foreach cell $cells {
                if {![dict exists $run figures $figure $cell]} {
                    error "run log [file join $folder [dict get $run name] run.log]: no ${figure}_$cell, which other runs print"
                }
            }
        }
    }
    return $runs
}

# signoff's own words on a sim, which the target keeps as sim.txt. make lets a sim
# that exits 1 with a row missed pass, so a failed run is caught here. Its row is then
# not measured, or its group of samples says how many runs failed.
proc margins::check_sim {path rows} {
    set text [ks::read_text $path "signoff sim output"]
    if {![regexp -line {^Not a sign-off\. Extracted netlists;} $text]} {
        error "signoff sim output $path: not every cell was simulated from its extracted layout"
    }
    if {[regexp -line {^.* runs failed: .*$} $text line]} {
        error "signoff sim output $path: $line"
    }
    foreach row $rows {
        set name [dict get $row name]
        if {![regexp -line "^row $name, (met|missed): " $text]} {
            error "signoff sim output $path: row $name is neither met nor missed"
        }
    }
}

# Conditions that a row names: {corner temp vdd} for every combination
proc margins::row_points {row corners} {
    set points {}
    foreach corner [dict get $row corners] {
        foreach key {temp vdd} {
            set $key [dict get $corners $corner $key]
            if {[dict exists $row at $key]} {
                set $key [dict get $row at $key]
            }
        }
        foreach temp $temp {
            foreach vdd $vdd {
                lappend points [list $corner $temp $vdd]
            }
        }
    }
    return $points
}

proc margins::at_point {run point} {
    lassign $point corner temp vdd
    return [expr {[dict get $run corner] eq $corner && [dict get $run temp] == $temp && [dict get $run vdd] == $vdd}]
}

# The nominal runs of one row, one for each of its conditions
proc margins::row_runs {row runs corners} {
    set found {}
    foreach point [margins::row_points $row $corners] {
        set matches [lmap run $runs {
            if {[dict get $run sample] eq "" && [margins::at_point $run $point]} {set run} else continue
        }]
        lassign $point corner temp vdd
        if {[llength $matches] != 1} {
            error "row [dict get $row name]: [llength $matches] runs at $corner, $temp C, $vdd V, not one"
        }
        lappend found [lindex $matches 0]
    }
    return $found
}

# Least figure of a min row or greatest of a max row, with every run that gives it
proc margins::worst {runs figure cell bound} {
    if {$bound ni {min max}} {
        error "bound $bound is neither min nor max"
    }
    if {![llength $runs]} {
        error "no run to take the worst ${figure}_$cell of"
    }
    set value {}
    set at {}
    foreach run $runs {
        set figure_value [dict get $run figures $figure $cell]
        if {$value eq "" || ($bound eq "min" ? $figure_value < $value : $figure_value > $value)} {
            set value $figure_value
            set at [list $run]
        } elseif {$figure_value == $value} {
            lappend at $run
        }
    }
    return [list $value $at]
}

# Limit minus figure for a max row, figure minus limit for a min row
proc margins::headroom {bound limit value} {
    switch -- $bound {
        min {return [expr {double($value) - $limit}]}
        max {return [expr {double($limit) - $value}]}
    }
    error "bound $bound is neither min nor max"
}

# Everything the page shows, from the folder of copied runs

proc margins::collect {folder limits_path owed} {
    variable benches
    variable mismatch
    set corners [ks::read_corners $limits_path]
    set rows [margins::read_rows $limits_path $corners]
    set data [dict create corners $corners rows $rows]

    foreach bench $benches {
        set bench_rows [margins::bench_rows $rows $bench]
        set figures [lsort -unique [lmap row $bench_rows {dict get $row figure}]]
        set nominal [file join $folder $bench nominal]
        margins::check_sim [file join $nominal sim.txt] $bench_rows
        set runs [margins::read_runs $nominal $figures $corners]
        set used {}
        foreach row $bench_rows {
            set row_runs [margins::row_runs $row $runs $corners]
            dict set data runs [dict get $row name] $row_runs
            lappend used {*}[lmap run $row_runs {dict get $run name}]
        }
        foreach run $runs {
            if {[dict get $run name] ni $used} {
                error "run folder [file join $nominal [dict get $run name]]: no row of the $bench bench runs there"
            }
        }
        dict set data cells $bench [dict keys [dict get [lindex $runs 0] figures [lindex $figures 0]]]
        margins::check_cells $bench [dict get $data cells $bench] $owed $nominal

        if {$bench in $mismatch} {
            set spread [file join $folder $bench mismatch]
            margins::check_sim [file join $spread sim.txt] $bench_rows
            set spread_runs [margins::read_runs $spread $figures $corners]
            foreach row $bench_rows {
                dict set data mismatch [dict get $row name] [margins::samples $row $spread_runs $spread]
            }
            set spread_cells [dict keys [dict get [lindex $spread_runs 0] figures [lindex $figures 0]]]
            if {[lsort $spread_cells] ne [lsort [dict get $data cells $bench]]} {
                error "run folder $spread: cells [join $spread_cells {, }], not those of the nominal runs"
            }
        }
    }
    return $data
}

# The samples of a mismatch run and the nominal run at the same conditions. Samples
# must run from 1 to their count, all at one corner of the row.
proc margins::samples {row runs folder} {
    set samples [lmap run $runs {if {[dict get $run sample] ne ""} {set run} else continue}]
    if {[llength $samples] < 2} {
        error "run folder $folder: [llength $samples] mismatch samples, fewer than 2"
    }
    set numbers [lsort -integer [lmap run $samples {dict get $run sample}]]
    for {set index 1} {$index <= [llength $numbers]} {incr index} {
        if {[lindex $numbers $index-1] != $index} {
            error "run folder $folder: samples [margins::series $numbers], not 1 to [llength $numbers]"
        }
    }
    set first [lindex $samples 0]
    set point [list [dict get $first corner] [dict get $first temp] [dict get $first vdd]]
    foreach run $samples {
        if {![margins::at_point $run $point]} {
            error "run folder $folder: sample [dict get $run sample] runs at other conditions than sample [dict get $first sample]"
        }
    }
    if {[dict get $first corner] ni [dict get $row corners]} {
        error "run folder $folder: samples at [dict get $first corner], which is not a corner of row [dict get $row name]"
    }
    set nominal [lmap run $runs {
        if {[dict get $run sample] eq "" && [margins::at_point $run $point]} {set run} else continue
    }]
    if {[llength $nominal] != 1} {
        error "run folder $folder: [llength $nominal] nominal runs at the conditions of the samples, not one"
    }
    return [dict create nominal [lindex $nominal 0] samples $samples]
}

# Words and numbers

proc margins::series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc margins::decimals {text} {
    if {[regexp {[eE]} $text]} {
        return -1
    }
    set dot [string first . $text]
    return [expr {$dot < 0 ? 0 : [string length $text] - $dot - 1}]
}

# Headroom to as many decimals as its figure or limit carries
proc margins::amount {value figure limit} {
    set places [expr {max([margins::decimals $figure], [margins::decimals $limit])}]
    if {[margins::decimals $figure] < 0} {
        set text [format %.6g $value]
    } else {
        set text [format %.${places}f $value]
    }
    if {[regexp {^-[0.]+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc margins::degrees {temp} {
    return "[expr {$temp == round($temp) ? round($temp) : $temp}] C"
}

proc margins::place {run} {
    set conditions [list [margins::degrees [dict get $run temp]]]
    if {[dict get $run named_vdd]} {
        lappend conditions "[format %.2f [dict get $run vdd]] V"
    }
    return "[dict get $run corner] ([join $conditions {, }])"
}

# Tied runs by name, or all of them at once with the supply that they share
proc margins::places {at total} {
    if {[llength $at] == $total && $total > 1} {
        set supplies [lsort -unique -real [lmap run $at {
            if {[dict get $run named_vdd]} {dict get $run vdd} else continue
        }]]
        set words [expr {$total == 2 ? "both runs" : "all $total runs"}]
        if {[llength $supplies] == 1} {
            return "$words ([format %.2f [lindex $supplies 0]] V)"
        }
        return $words
    }
    return [margins::series [lmap run $at {margins::place $run}]]
}

proc margins::limit_text {row} {
    return "[dict get {min {at least} max {at most}} [dict get $row bound]] [dict get $row limit]"
}

proc margins::row_lines {data rows} {
    set lines [list "| row | cell | worst figure | unit | where | limit | headroom |" "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set name [dict get $row name]
        set runs [dict get $data runs $name]
        foreach cell [dict get $data cells [dict get $row bench]] {
            lassign [margins::worst $runs [dict get $row figure] $cell [dict get $row bound]] value at
            set headroom [margins::headroom [dict get $row bound] [dict get $row limit] $value]
            lappend lines "| $name | $cell | $value | [dict get $row unit] | [margins::places $at [llength $runs]] | [margins::limit_text $row] | [margins::amount $headroom $value [dict get $row limit]] |"
        }
    }
    return $lines
}

proc margins::markdown {data note} {
    set rows [dict get $data rows]
    set binding [lmap row $rows {if {[dict get $row stretch]} continue else {set row}}]
    set stretch [lmap row $rows {if {[dict get $row stretch]} {set row} else continue}]

    set lines [list "<!-- Generated by study/margins/run.tcl; do not edit -->" "# Dynamic margins" ""]
    lappend lines "Our four ngspice benches run the drawn cells on the netlists that signoff extracts from their layouts. keeper_hold stops CLK high for 100 us and takes the lowest level of the dynamic node X over every input state that leaves it high, and evaluate times X falling to 10% of VDD through each single pull-down path against the keeper. charge_share takes the droop of X when the top device of a stack opens onto a discharged inner node at the fastest input slew of the Liberty index, and min_supply runs every drawn cell through all eight input codes with a 5 ns evaluate phase and counts the outputs that differ from the Verilog function." ""
    lappend lines "Each bench prints a figure for every cell and, under the row's own name, the worst of them (the total, for min_supply), which signoff judges against the keeperslice specification (section Dynamic margins). The page is not written when a bench leaves out a drawn cell that its row covers. The figures here come from $note. For every cell we give its worst figure over the corners, temperatures and supplies that the row names, and where it occurs. Headroom is the limit minus the figure for a row with a maximum, and the figure minus the limit for a row with a minimum, in the row's unit, so a negative headroom means the row is missed." ""

    lappend lines "## Binding rows" ""
    lappend lines {*}[margins::row_lines $data $binding] ""

    if {[llength $stretch]} {
        lappend lines "## Stretch rows" ""
        lappend lines "A stretch row is printed beside the binding ones and gates nothing, so its headroom is for information." ""
        lappend lines {*}[margins::row_lines $data $stretch] ""
    }

    set spread_rows [lmap row $rows {if {[dict exists $data mismatch [dict get $row name]]} {set row} else continue}]
    set counts [lsort -unique [lmap row $spread_rows {llength [dict get $data mismatch [dict get $row name] samples]}]]
    lappend lines "## Mismatch" ""
    lappend lines "[margins::series [lmap row $spread_rows {dict get $row name}]] also run with [join $counts { and }] mismatch samples each, drawn with fixed seeds at the row's own corner. These runs gate nothing and are here for information. The nominal figure is that of the run without mismatch at the same conditions, and the worst sample is the lowest for a row with a minimum and the highest for a row with a maximum." ""
    lappend lines "| row | cell | where | nominal | worst sample | sample | unit |" "|---|---|---|---|---|---|---|"
    foreach row $spread_rows {
        set name [dict get $row name]
        set spread [dict get $data mismatch $name]
        set nominal [dict get $spread nominal]
        foreach cell [dict get $data cells [dict get $row bench]] {
            lassign [margins::worst [dict get $spread samples] [dict get $row figure] $cell [dict get $row bound]] value at
            set numbers [margins::series [lmap run $at {dict get $run sample}]]
            lappend lines "| $name | $cell | [margins::place $nominal] | [dict get $nominal figures [dict get $row figure] $cell] | $value | $numbers | [dict get $row unit] |"
        }
    }
    return [join $lines \n]
}

proc margins::page {root out} {
    set note [ks::run_note $root build/study/margins.md]
    set owed [margins::read_owed $root [file join $root signoff keeperslice.toml]]
    set data [margins::collect [file join $root build study margins] [file join $root signoff keeperslice.limits.toml] $owed]
    ks::write_text $out [margins::markdown $data $note]
}

proc margins::main {root arguments} {
    lassign $arguments command argument
    if {[llength $arguments] != 2 || $command ne "page"} {
        error "usage: tclsh study/margins/run.tcl page OUT"
    }
    margins::$command $root $argument
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {margins::main $root $argv} message]} {
        puts stderr "margins page: $message"
        exit 1
    }
}
