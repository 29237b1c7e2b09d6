# Sizing study of the fast domino cells at schematic level

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root gen table.tcl]
source [file join $root gen diffusion.tcl]
source [file join $root assign netlist.tcl]
foreach part {corners deck plan} {
    source [file join $root char $part.tcl]
}

namespace eval study {
    variable cells {dom_and2_1_fast dom_or2_1_fast dom_ao21_1_fast}
    variable roles {precharge keeper footer pulldown out_p out_n}

    # Each variant moves one role, or the devices named, away from the table's width.
    # One more step past the widest nfet or pfet would put a gate's poly end cap in
    # the specification's poly keep-out at the cell's top or bottom edge.
    variable sweep {
        keeper    {0.42 0.63 0.84}
        precharge {0.42 0.63}
        out_p     {0.84 1.05 1.26 1.47}
        out_n     {0.42 0.63}
        footer    {0.63 0.84 1.05}
        pulldown  {0.63 0.84 1.05}
    }
    variable extra {
        dom_ao21_1_fast {{MB1 0.63} {MA1 1.05 MA2 1.05}}
    }

    # Reference, not a candidate: with its gate on CLK the keeper is off while evaluating
    variable reference {keeper_gate CLK}

    variable load 5e-15
    variable ramp [expr {0.08e-9 / $::ks::ramp_share}]
    variable hold_time 100e-6

    # Charge-sharing inputs
    variable sharing {
        dom_ao21_1_fast {first A1 last A2}
    }
}

# Width or keeper-gate changes
proc study::change {table overrides} {
    dict for {key value} $overrides {
        set field w
        if {$key eq "keeper_gate"} {
            lassign {keeper g} key field
        }
        set hit 0
        dict for {device info} [dict get $table devices] {
            if {$device eq $key || [dict get $info role] eq $key} {
                dict set table devices $device $field $value
                set hit 1
            }
        }
        if {!$hit} {
            error "[dict get $table name] has no device or role $key"
        }
    }
    return $table
}

proc study::width {table role} {
    set widths {}
    dict for {device info} [dict get $table devices] {
        if {[dict get $info role] eq $role} {
            lappend widths [dict get $info w]
        }
    }
    return [join [lsort -unique -real $widths] /]
}

proc study::variants {table} {
    variable sweep
    variable extra
    variable reference
    set variants [list {}]
    dict for {role widths} $sweep {
        foreach w $widths {
            if {[study::width $table $role] ne $w} {
                lappend variants [list $role $w]
            }
        }
    }
    if {[dict exists $extra [dict get $table name]]} {
        lappend variants {*}[dict get $extra [dict get $table name]]
    }
    lappend variants $reference
    return $variants
}

# Input states and paths from the cell's function
proc study::inputs {table} {
    lassign [ks::cell_pins $table] inputs
    return [lsearch -all -inline -not -exact $inputs [dict get $table clock_pins]]
}

proc study::fires {table vector} {
    return [ks::evaluate [dict get $table function Y] [concat $vector [list CLK 1]]]
}

proc study::hold_states {table} {
    return [lmap vector [ks::vectors [study::inputs $table]] {
        if {[study::fires $table $vector]} continue
        set vector
    }]
}

proc study::firing_states {table} {
    return [lmap vector [ks::vectors [study::inputs $table]] {
        if {![study::fires $table $vector]} continue
        set vector
    }]
}

# Single pull-down paths
proc study::paths {table} {
    set paths {}
    foreach vector [study::firing_states $table] {
        set single 1
        dict for {pin value} $vector {
            if {$value && [study::fires $table [dict replace $vector $pin 0]]} {
                set single 0
            }
        }
        if {$single} {
            lappend paths $vector
        }
    }
    return $paths
}

# Every input of every single path as the last to rise
proc study::last_edges {table} {
    set cases {}
    foreach path [study::paths $table] {
        dict for {pin value} $path {
            if {$value} {
                lappend cases [list $pin $path]
            }
        }
    }
    return $cases
}

# Deck text
proc study::pwl {vdd start edges} {
    variable ramp
    set points [list 0 [ks::fmt [expr {$start * $vdd}]]]
    set level $start
    foreach {time next} $edges {
        lappend points [ks::fmt $time] [ks::fmt [expr {$level * $vdd}]] \
            [ks::fmt [expr {$time + $ramp}]] [ks::fmt [expr {$next * $vdd}]]
        set level $next
    }
    return "\[ $points \]"
}

proc study::drive {vdd waves} {
    set lines {}
    dict for {pin wave} $waves {
        lappend lines "alter @[ks::source_name $pin]\[pwl\] = [study::pwl $vdd {*}$wave]"
    }
    return $lines
}

proc study::states_to_waves {vector} {
    set waves {}
    dict for {pin value} $vector {
        dict set waves $pin [list $value {}]
    }
    return $waves
}

# Clock first, then the last input of a path
proc study::last_edge_waves {case clock_edge input_edge} {
    lassign $case pin vector
    set waves [study::states_to_waves $vector]
    dict set waves $pin [list 0 [list $input_edge 1]]
    dict set waves CLK [list 0 [list $clock_edge 1]]
    return $waves
}

proc study::case_name {case} {
    lassign $case pin vector
    return $pin-[join [dict values $vector] ""]
}

proc study::measure {name count kind meas_body} {
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        set body [string map [list @x x$index.x @y y$index] $meas_body]
        lappend lines "meas tran m$index $body" "echo KS $kind $name $index \$&m$index"
    }
    return $lines
}

proc study::bench_lines {bench table corner count} {
    variable ramp
    variable hold_time
    variable sharing
    set vdd [dict get $corner vdd]
    set half [ks::fmt [expr {$vdd / 2.0}]]
    set low [ks::fmt [expr {0.1 * $vdd}]]
    set clock_edge 1e-9
    set input_edge 2e-9
    set lines {}
    switch -- $bench {
        hold {
            set from [expr {$clock_edge + $ramp}]
            set to [expr {$from + $hold_time}]
            foreach vector [study::hold_states $table] {
                set waves [dict merge [study::states_to_waves $vector] [list CLK [list 0 [list $clock_edge 1]]]]
                lappend lines {*}[study::drive $vdd $waves] "tran 1n [ks::fmt $to] 0 100n"
                lappend lines {*}[study::measure [join [dict values $vector] ""] $count hold \
                    "min v(@x) from=[ks::fmt $from] to=[ks::fmt $to]"]
            }
        }
        evaluate {
            foreach case [study::last_edges $table] {
                set pin [string tolower [lindex $case 0]]
                lappend lines {*}[study::drive $vdd [study::last_edge_waves $case $clock_edge $input_edge]]
                lappend lines "tran 1p 4n 0 5p"
                lappend lines {*}[study::measure [study::case_name $case] $count evaluate \
                    "trig v($pin) val=$half rise=1 targ v(@x) val=$low fall=1"]
            }
        }
        arcs {
            foreach path [study::paths $table] {
                set waves [dict merge [study::states_to_waves $path] [list CLK [list 0 [list $clock_edge 1]]]]
                lappend lines {*}[study::drive $vdd $waves] "tran 1p 3n 0 5p"
                set name CLK-[join [dict values $path] ""]
                lappend lines {*}[study::measure $name $count arc \
                    "trig v(clk) val=$half rise=1 targ v(@y) val=$half rise=1"]
                lappend lines {*}[study::measure $name $count arc_x \
                    "trig v(clk) val=$half rise=1 targ v(@x) val=$half fall=1"]
            }
            foreach case [study::last_edges $table] {
                set pin [string tolower [lindex $case 0]]
                set name [study::case_name $case]
                lappend lines {*}[study::drive $vdd [study::last_edge_waves $case $clock_edge $input_edge]]
                lappend lines "tran 1p 4n 0 5p"
                lappend lines {*}[study::measure $name $count arc \
                    "trig v($pin) val=$half rise=1 targ v(@y) val=$half rise=1"]
                lappend lines {*}[study::measure $name $count arc_x \
                    "trig v($pin) val=$half rise=1 targ v(@x) val=$half fall=1"]
            }
        }
        precharge {
            foreach vector [study::firing_states $table] {
                set waves [dict merge [study::states_to_waves $vector] [list CLK [list 1 [list $clock_edge 0]]]]
                lappend lines {*}[study::drive $vdd $waves] "tran 1p 5n 0 5p"
                lappend lines {*}[study::measure [join [dict values $vector] ""] $count precharge \
                    "trig v(clk) val=$half fall=1 targ v(@y) val=$half fall=1"]
            }
        }
        droop {
            # N1 discharged, X precharged, then N1 shares with X
            set first [dict get $sharing [dict get $table name] first]
            set last [dict get $sharing [dict get $table name] last]
            set waves [study::states_to_waves [lindex [ks::vectors [study::inputs $table]] 0]]
            dict set waves CLK [list 0 {1e-9 1 3e-9 0 4e-9 1}]
            dict set waves $first [list 1 {3.2e-9 0}]
            dict set waves $last [list 0 {5e-9 1}]
            lappend lines {*}[study::drive $vdd $waves] "tran 1p 8n 0 5p"
            lappend lines {*}[study::measure $last $count droop "min v(@x) from=5n to=8n"]
        }
        default {
            error "unknown bench $bench"
        }
    }
    return $lines
}

# One deck per cell and corner, variants side by side
proc study::write_deck {path template table variants corner benches} {
    variable load
    set vdd [dict get $corner vdd]
    set name [dict get $table name]
    set lines [list "* $name sizing study at [dict get $corner name]"]
    lappend lines {*}[ks::model_lines $::env(PDK_ROOT) [dict get $corner process]]
    lappend lines ".temp [dict get $corner temp]" ".option gmin=1e-15"
    set index 0
    foreach overrides $variants {
        set variant [study::change $table $overrides]
        lappend lines [ks::variant_subckt $template $variant ${name}_$index [dict get $table ports]]
        set nodes [lmap port [dict get $table ports] {
            expr {$port eq "Y" ? "y$index" : [string tolower $port]}
        }]
        lappend lines "x$index [join $nodes] ${name}_$index" "c_y$index y$index 0 [ks::fmt $load]"
        incr index
    }
    lappend lines "v_vgnd vgnd 0 0" "v_vpwr vpwr 0 $vdd"
    foreach pin [concat [study::inputs $table] CLK] {
        lappend lines "[ks::source_name $pin] [string tolower $pin] 0 pwl(0 0 1 0)"
    }
    lappend lines .control "echo KS start"
    foreach bench $benches {
        lappend lines {*}[study::bench_lines $bench $table $corner [llength $variants]]
    }
    lappend lines "echo KS end" quit .endc .end
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Records by bench, case and variant
proc study::read_log {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set records {}
    set ended 0
    foreach line [split $text \n] {
        if {![string match "KS *" $line]} continue
        set words [lrange [split [string trim $line]] 1 end]
        switch -- [lindex $words 0] {
            start continue
            end {
                set ended 1
                continue
            }
        }
        # A failed measure leaves its value out of the record
        lassign $words bench name index value
        if {[llength $words] != 4 || ![string is double -strict $value]} {
            error "$path: $bench $name of variant $index failed"
        }
        dict set records $bench $name $index $value
    }
    if {!$ended} {
        error "$path: ngspice stopped before the end of the deck"
    }
    return $records
}

proc study::run {folder template table variants corner benches} {
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $handle
    study::write_deck [file join $folder deck.sp] $template $table $variants $corner $benches
    set start [clock milliseconds]
    if {[catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b deck.sp > ngspice.txt 2>&1"} message]} {
        error "ngspice failed in $folder: $message"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [list $seconds [study::read_log [file join $folder ngspice.txt]]]
}

# Worst case of one bench for one variant
proc study::pick {records bench index worst} {
    if {![dict exists $records $bench]} {
        error "no $bench records"
    }
    set values {}
    dict for {name by_variant} [dict get $records $bench] {
        if {![dict exists $by_variant $index]} {
            error "$bench $name: no value for variant $index"
        }
        lappend values [list $name [dict get $by_variant $index]]
    }
    set sorted [lsort -real -index 1 [expr {$worst eq "max" ? "-decreasing" : "-increasing"}] $values]
    return [lindex $sorted 0]
}

# Figures in % of VDD and ps
proc study::figure {bench value vdd} {
    switch -- $bench {
        hold { return [expr {100.0 * $value / $vdd}] }
        droop { return [expr {100.0 * ($vdd - $value) / $vdd}] }
        default { return [expr {1e12 * $value}] }
    }
}

proc study::cell {root template corners cell} {
    variable roles
    variable sharing
    set table [ks::read_table [file join $root cells $cell.tcl] $template]
    set variants [study::variants $table]
    set slow [dict get $corners ss_100C_1v60]
    set runs [list \
        tt [dict get $corners tt_025C_1v80] {arcs} \
        ss $slow {evaluate precharge} \
        cold [dict replace $slow name ss_n40C_1v60 temp -40] {evaluate} \
        ff [dict get $corners ff_100C_1v95] {hold}]
    set shares [dict exists $sharing $cell]

    # Runs
    set results {}
    set seconds 0.0
    foreach {key corner benches} $runs {
        if {$shares && $key ne "cold"} {
            lappend benches droop
        }
        set folder [file join $root build study sizing $cell [dict get $corner name]]
        lassign [study::run $folder $template $table $variants $corner $benches] time records
        set seconds [expr {$seconds + $time}]
        dict set results $key $records
        dict set results vdd $key [dict get $corner vdd]
        dict set results name $key [dict get $corner name]
    }

    # Rows, each the worst case of its bench
    set rows {}
    set index 0
    foreach overrides $variants {
        set variant [study::change $table $overrides]
        set change [join [lmap {key w} $overrides {string cat $key = $w}] ", "]
        set row [dict create change [expr {$change eq "" ? "table" : $change}]]
        foreach role $roles {
            dict set row $role [study::width $variant $role]
        }
        foreach {column key bench worst} {
            hold ff hold min
            evaluate_cold cold evaluate max
            evaluate_hot ss evaluate max
            arc tt arc max
            precharge_time ss precharge max
        } {
            lassign [study::pick [dict get $results $key] $bench $index $worst] case value
            dict set row $column [study::figure $bench $value [dict get $results vdd $key]]
            dict set row ${column}_case $case
        }
        set case [dict get $row arc_case]
        dict set row arc_x [study::figure arc_x [dict get $results tt arc_x $case $index] 0]
        foreach key {tt ss ff} {
            if {$shares} {
                lassign [study::pick [dict get $results $key] droop $index min] case value
                dict set row droop_$key [study::figure droop $value [dict get $results vdd $key]]
            } else {
                dict set row droop_$key -
            }
        }
        lappend rows $row
        incr index
    }
    return [list $seconds $rows $results]
}

proc study::print {cell rows} {
    variable roles
    puts "\n$cell, one row per variant"
    set format "%-20s %4s %4s %4s %9s %5s %5s | %7s %5s %5s %6s %5s %8s %6s | %5s %5s %5s"
    puts [format $format change pre keep foot pulldown out_p out_n \
        hold% evN40 ev100 arc_tt arc_x arc_from pre_ss droop_tt ss ff]
    foreach row $rows {
        set droops {}
        foreach key {tt ss ff} {
            set value [dict get $row droop_$key]
            lappend droops [expr {$value eq "-" ? "-" : [format %.1f $value]}]
        }
        puts [format $format [dict get $row change] {*}[lmap role $roles {dict get $row $role}] \
            [format %.3f [dict get $row hold]] [format %.0f [dict get $row evaluate_cold]] \
            [format %.0f [dict get $row evaluate_hot]] [format %.1f [dict get $row arc]] \
            [format %.1f [dict get $row arc_x]] [dict get $row arc_case] \
            [format %.0f [dict get $row precharge_time]] {*}$droops]
    }
}

# Every case of the table's sizes
proc study::print_cases {cell results} {
    puts "\n$cell, every case of the table's sizes"
    foreach {key bench} {ff hold cold evaluate ss evaluate tt arc tt arc_x ss precharge tt droop ss droop ff droop} {
        if {![dict exists $results $key $bench]} continue
        set cases {}
        dict for {name by_variant} [dict get $results $key $bench] {
            set value [study::figure $bench [dict get $by_variant 0] [dict get $results vdd $key]]
            set digits [expr {$bench eq "hold" ? 3 : $bench eq "droop" ? 2 : 1}]
            lappend cases "$name [format %.${digits}f $value]"
        }
        puts [format "  %-10s %-13s %s" $bench [dict get $results name $key] [join $cases ", "]]
    }
}

proc study::main {root} {
    variable cells
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set template [ks::read_template [file join $root template ks12t.tcl]]
    set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
    file delete -force [file join $root build study sizing]
    set total 0.0
    foreach cell $cells {
        lassign [study::cell $root $template $corners $cell] seconds rows results
        study::print $cell $rows
        study::print_cases $cell $results
        set total [expr {$total + $seconds}]
    }
    puts [format "\nngspice time %.1f s over %d runs" $total [expr {4 * [llength $cells]}]]
}

if {[catch {study::main $root} message]} {
    puts stderr "sizing study: $message"
    exit 1
}
