# Characterise one cell at one corner: tclsh char/characterise.tcl first|refine|results CELL CORNER

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root gen table.tcl]
foreach part {corners plan deck measure} {
    source [file join $here $part.tcl]
}

# Cell, corner, base grid and folders shared by the three stages
proc ks::char_setup {root cell corner_name} {
    set template [ks::read_template [file join $root template ks12t.tcl]]
    set table [ks::read_table [file join $root cells $cell.tcl] $template]
    set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
    if {![dict exists $corners $corner_name]} {
        error "no corner $corner_name in the limits"
    }
    return [dict create cell $cell table $table corner [dict get $corners $corner_name] \
        plan [ks::cell_plan $table] grid [ks::load_dict [file join $root char grid.tcl] grid] \
        netlist [file join $root build extracted $cell.spice] \
        options [ks::read_spice_options [file join $root signoff keeperslice.toml]] \
        work [file join $root build char $cell $corner_name]]
}

# Deck of one run in its own folder, with grid.tcl naming the grids it simulates (tag
# to grid) and any further entries the later stages need
proc ks::write_run {setup folder grids {entries {}}} {
    set netlist [dict get $setup netlist]
    if {![file isfile $netlist]} {
        error "$netlist: no such file (run signoff extract first)"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file delete -force $folder
    file mkdir $folder
    ks::write_spiceinit $folder
    ks::write_deck [file join $folder deck.sp] [dict get $setup cell] [dict get $setup table] \
        [dict get $setup corner] [dict get $setup plan] $netlist $::env(PDK_ROOT) \
        $grids [dict get $setup options]
    ks::write_text [file join $folder grid.tcl] [list dict create grids $grids {*}$entries]
}

# Entries of grid.tcl, the log's name and its records, for a run that ngspice finished
proc ks::read_run {folder} {
    set stage [file tail $folder]
    set path [file join $folder grid.tcl]
    set run [ks::load_dict $path "grids of the $stage run"]
    if {![dict exists $run grids] || [catch {dict size [dict get $run grids]}]} {
        error "grids of the $stage run $path: no grids"
    }
    set log [file join $folder ngspice.txt]
    if {[catch {ks::read_log $log} records]} {
        error "$stage run: $records"
    }
    dict set run name $log
    dict set run records $records
    return $run
}

# First stage: the base grid and the midpoint probes
proc ks::char_first {setup} {
    set slews [dict get $setup grid slews]
    set loads [dict get $setup grid loads]
    set work [dict get $setup work]
    file delete -force $work
    file mkdir $work
    ks::write_run $setup [file join $work first] [list \
        base [dict create slews $slews loads $loads] \
        slew_probe [dict create slews [ks::midpoints $slews] loads [ks::ends_and_middle $loads]] \
        load_probe [dict create slews [ks::ends_and_middle $slews] loads [ks::midpoints $loads]]]
}

# Second stage: the points of the refined grid that the first run did not simulate,
# as one grid per slew
proc ks::char_refine {setup} {
    set plan [dict get $setup plan]
    set corner [dict get $setup corner]
    set work [dict get $setup work]
    set first [ks::read_run [file join $work first]]
    set records [dict get $first records]
    ks::check_states $records $plan [dict get $setup table] $corner
    foreach tag {base slew_probe load_probe} {
        if {![dict exists $first grids $tag]} {
            error "grids of the first run: no $tag grid"
        }
        set $tag [dict get $first grids $tag]
    }

    set result [ks::reduce $records $plan $corner base $base]
    set added_slews [ks::bends $result [ks::reduce $records $plan $corner slew_probe $slew_probe] slews]
    set added_loads [ks::bends $result [ks::reduce $records $plan $corner load_probe $load_probe] loads]
    set slews [lsort -real [concat [dict get $base slews] $added_slews]]
    set loads [lsort -real [concat [dict get $base loads] $added_loads]]

    set rows {}
    set index 0
    foreach slew $slews {
        set missing [ks::missing_loads [dict get $first grids] $slew $loads]
        if {[llength $missing] > 0} {
            lappend rows row$index [dict create slews [list $slew] loads $missing]
        }
        incr index
    }
    ks::write_run $setup [file join $work refined] $rows [list slews $slews loads $loads \
        added [dict create slews $added_slews loads $added_loads]]
}

# Loads of one slew that none of the grids holds
proc ks::missing_loads {grids slew loads} {
    set missing {}
    foreach load $loads {
        set found 0
        foreach {tag grid} $grids {
            if {[ks::grid_index $grid $slew $load] ne ""} {
                set found 1
                break
            }
        }
        if {!$found} {
            lappend missing $load
        }
    }
    return $missing
}

# Slew and load index of a point in a grid, or empty when the grid lacks it
proc ks::grid_index {grid slew load} {
    set s [lsearch -real -exact [dict get $grid slews] $slew]
    set l [lsearch -real -exact [dict get $grid loads] $load]
    if {$s < 0 || $l < 0} {
        return {}
    }
    return [list $s $l]
}

# Records of every point of one grid under one tag, each taken from the first run that
# simulated it. A run is a dict of name, grids (tag to grid) and records. Leakage comes
# from the last run.
proc ks::assemble {plan tag grid runs} {
    if {[llength $runs] == 0} {
        error "no run to assemble the tables from"
    }
    set result [dict create arc {} leak [dict get [lindex $runs end] records leak]]
    set arc_index 0
    foreach arc [dict get $plan arcs] {
        set case_count [llength [dict get $arc cases]]
        for {set case_index 0} {$case_index < $case_count} {incr case_index} {
            set s 0
            foreach slew [dict get $grid slews] {
                set l 0
                foreach load [dict get $grid loads] {
                    set fields [ks::find_point $runs $arc_index $case_index $slew $load]
                    dict set result arc [list $tag $arc_index $case_index $s $l] $fields
                    incr l
                }
                incr s
            }
        }
        incr arc_index
    }
    return $result
}

proc ks::find_point {runs arc_index case_index slew load} {
    set point "arc $arc_index case $case_index at slew $slew ns and load $load pF"
    foreach run $runs {
        foreach {grid_tag grid} [dict get $run grids] {
            set index [ks::grid_index $grid $slew $load]
            if {$index eq ""} continue
            set key [list $grid_tag $arc_index $case_index {*}$index]
            if {![dict exists $run records arc $key]} {
                error "ngspice output [dict get $run name]: no record for $point (KS arc $key)"
            }
            return [dict get $run records arc $key]
        }
    }
    error "no run simulated $point"
}

# Third stage: every table of the refined grid from both runs
proc ks::char_results {setup} {
    set work [dict get $setup work]
    set first [ks::read_run [file join $work first]]
    set refined [ks::read_run [file join $work refined]]
    foreach key {slews loads added} {
        if {![dict exists $refined $key]} {
            error "grids of the refined run [file join $work refined grid.tcl]: no $key"
        }
    }

    set plan [dict get $setup plan]
    foreach run [list $first $refined] {
        ks::check_states [dict get $run records] $plan [dict get $setup table] [dict get $setup corner]
    }
    set grid [dict create slews [dict get $refined slews] loads [dict get $refined loads]]
    set records [ks::assemble $plan refined $grid [list $first $refined]]
    set result [ks::reduce $records $plan [dict get $setup corner] refined $grid]
    dict set result added [dict get $refined added]
    dict set result cell [dict get $setup cell]
    dict set result corner [dict get $setup corner]
    dict set result plan $plan
    ks::write_text [file join $work results.tcl] $result
    return $result
}

# make runs ngspice between the stages, so that make -j bounds the ngspice processes
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3 || [lindex $argv 0] ni {first refine results}} {
        puts stderr "usage: tclsh char/characterise.tcl first|refine|results CELL CORNER"
        exit 2
    }
    lassign $argv stage cell corner_name
    if {[catch {ks::char_$stage [ks::char_setup $root $cell $corner_name]} message]} {
        puts stderr "characterise $stage $cell $corner_name: $message"
        exit 1
    }
}
