# Sleep study: tclsh study/sleep/run.tcl cell-deck CELL CORNER FOLDER | search OUT | page OUT

set here [file dirname [file normalize [info script]]]
source [file join $here block.tcl]
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
foreach part {corners plan deck measure} {
    source [file join $root char $part.tcl]
}
source [file join $root gen diffusion.tcl]
source [file join $root assign netlist.tcl]
source [file join $here page.tcl]

proc sleep::params {root} {
    return [ks::load_dict [file join $root study sleep params.tcl] "sleep study settings"]
}

proc sleep::corner {root name} {
    set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
    if {![dict exists $corners $name]} {
        error "no corner $name in the limits"
    }
    return [dict get $corners $name]
}

proc sleep::table {root cell} {
    set template [ks::read_template [file join $root template ks12t.tcl]]
    return [ks::read_table [file join $root cells $cell.tcl] $template]
}

# Cells at schematic level

# Leakage states of one cell at one corner, on the netlist the assigner builds from the
# table (the generator's diffusion geometry, no wiring)
proc sleep::cell_deck {root cell corner_name folder} {
    set params [sleep::params $root]
    if {$cell ni [dict get $params cells]} {
        error "$cell is not one of the study's cells"
    }
    if {$corner_name ni [dict get $params choice_corners]} {
        error "$corner_name is not a corner of the sleep choice"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set template [ks::read_template [file join $root template ks12t.tcl]]
    set table [sleep::table $root $cell]
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder netlist.spice]
    ks::write_text $netlist [ks::variant_subckt $template $table $cell [dict get $table ports]]
    ks::write_spiceinit $folder
    ks::write_deck [file join $folder deck.sp] $cell $table [sleep::corner $root $corner_name] \
        [ks::cell_plan $table] $netlist $::env(PDK_ROOT) {} \
        [ks::read_spice_options [file join $root signoff keeperslice.toml]]
}

# Leakage in nW by state key, as sleep::liberty_leakage gives it, after every solution
# is checked against its state
proc sleep::cell_results {root cell corner_name folder} {
    set corner [sleep::corner $root $corner_name]
    set table [sleep::table $root $cell]
    set plan [ks::cell_plan $table]
    set records [ks::read_log [file join $folder ngspice.txt]]
    ks::check_states $records $plan $table $corner
    set result {}
    set index 0
    foreach state [dict get $plan states] {
        if {![dict exists $records leak $index]} {
            error "$cell at $corner_name: no leakage for state [ks::state_text $state]"
        }
        set value [expr {[dict get $records leak $index] * [dict get $corner vdd] * 1e9}]
        dict set result [lmap {pin level} $state {set level}] $value
        incr index
    }
    return $result
}

# Largest difference between the schematic-level and the Liberty figure of any state of
# a cell that has both, which must stay within the share given
proc sleep::agreement {schematic liberty percent} {
    set worst {}
    dict for {cell states} $liberty {
        if {![dict exists $schematic $cell]} continue
        dict for {key value} $states {
            if {![dict exists $schematic $cell $key]} {
                error "$cell: no schematic-level figure for state $key"
            }
            set other [dict get $schematic $cell $key]
            set difference [expr {$value == 0 ? ($other == 0 ? 0.0 : 1.0) : abs($other - $value) / $value}]
            if {$worst eq "" || $difference > [dict get $worst share]} {
                set worst [dict create cell $cell state $key share $difference schematic $other liberty $value]
            }
        }
    }
    if {$worst eq ""} {
        error "no cell has both a schematic-level and a Liberty figure"
    }
    if {[dict get $worst share] * 100.0 > $percent} {
        error "[dict get $worst cell] in state [dict get $worst state]: [sleep::pw [dict get $worst schematic]] pW at schematic level against [sleep::pw [dict get $worst liberty]] pW in Liberty, more than $percent% apart"
    }
    return $worst
}

# Block variants

# The block with every instance of a role on another cell, its pins renamed by the
# option's map (new pin to the old pin whose net it takes)
proc sleep::substitute {block params option} {
    set entry [dict get $params options $option]
    set pattern [dict get $params roles [dict get $entry role] pattern]
    set map [expr {[dict exists $entry pins] ? [dict get $entry pins] : {}}]
    set instances {}
    set changed 0
    foreach instance [dict get $block instances] {
        lassign $instance name cell pins
        if {[regexp $pattern $name]} {
            set cell [dict get $entry cell]
            if {[llength $map] > 0} {
                set renamed {}
                foreach {pin old} $map {
                    if {![dict exists $pins $old]} {
                        error "option $option: instance $name has no pin $old"
                    }
                    dict set renamed $pin [dict get $pins $old]
                }
                foreach pin {CLK Y} {
                    dict set renamed $pin [dict get $pins $pin]
                }
                set pins $renamed
            }
            incr changed
        }
        lappend instances [list $name $cell $pins]
    }
    if {$changed == 0} {
        error "option $option: no instance matches $pattern"
    }
    dict set block instances $instances
    return $block
}

# Domino stages on the longest chain of domino cells, and for each role the most of its
# instances that any such chain holds
proc sleep::chain {block tables roles} {
    set ordered [sleep::order $block $tables]
    set driver {}
    foreach instance $ordered {
        lassign $instance name cell pins
        lassign [ks::cell_pins [dict get $tables $cell]] inputs outputs
        foreach pin $outputs {
            dict set driver [dict get $pins $pin] $name
        }
    }
    set result {}
    set longest 0
    dict for {role entry} $roles {
        set best {}
        foreach instance $ordered {
            lassign $instance name cell pins
            set table [dict get $tables $cell]
            if {![sleep::is_domino $table]} continue
            set own [regexp [dict get $entry pattern] $name]
            set length 1
            set count $own
            lassign [ks::cell_pins $table] inputs
            foreach pin $inputs {
                set net [dict get $pins $pin]
                if {![dict exists $driver $net]} continue
                set source [dict get $driver $net]
                if {![dict exists $best $source]} continue
                lassign [dict get $best $source] source_length source_count
                if {$source_length + 1 > $length || ($source_length + 1 == $length && $source_count + $own > $count)} {
                    set length [expr {$source_length + 1}]
                    set count [expr {$source_count + $own}]
                }
            }
            dict set best $name [list $length $count]
        }
        set top {0 0}
        dict for {name figures} $best {
            lassign $figures length count
            if {$length > [lindex $top 0] || ($length == [lindex $top 0] && $count > [lindex $top 1])} {
                set top $figures
            }
        }
        set longest [lindex $top 0]
        dict set result $role [lindex $top 1]
    }
    return [dict create stages $longest roles $result]
}

# Delay of one arc of a cell on the assigner's whole-cell bench, in ps: the fast cell is
# its reference and the mixed cell its chosen variant
proc sleep::arc_delay {root cell arc} {
    if {![regexp {^(.*)_(fast|mixed)$} $cell -> base kind]} {
        error "$cell is neither a fast nor a mixed cell"
    }
    set path [file join $root build assign ${base}_fast summary.tcl]
    set summary [ks::read_text $path "assigner summary of ${base}_fast"]
    if {[catch {dict size $summary}] || ![dict exists $summary confirmed] || ![dict exists $summary chosen code]} {
        error "assigner summary $path: not a dict with confirmed and chosen variants"
    }
    set code [expr {$kind eq "fast" ? "fast" : [dict get $summary chosen code]}]
    foreach item [dict get $summary confirmed] {
        if {[dict get $item code] ne $code} continue
        if {![dict exists $item figure arcs $arc]} {
            error "the assigner has no arc $arc for $cell"
        }
        set total 0.0
        foreach value [dict get $item figure arcs $arc] {
            set total [expr {$total + [sleep::checked $value "$cell arc $arc"]}]
        }
        return $total
    }
    error "the assigner's summary of ${base}_fast has no variant $code"
}

proc sleep::base_of {cell} {
    regsub {_(fast|mixed)$} $cell {} base
    return $base
}

# The one cell that every instance of a role uses
proc sleep::role_cell {block pattern role} {
    set cells {}
    foreach instance [dict get $block instances] {
        lassign $instance name cell
        if {[regexp $pattern $name]} {
            lappend cells $cell
        }
    }
    set cells [lsort -unique $cells]
    if {[llength $cells] != 1} {
        error "role $role has [llength $cells] cells ([join $cells {, }]), not one"
    }
    return [lindex $cells 0]
}

# Delay of the adder's longest chain as a sum of the assigner's arcs: g or p of bit 0 on
# its clock arc, carry0 on the arc of whichever of them sets it (p with cin high, or g
# with p high), and each later carry on its carry input
proc sleep::chain_delay {root block tables params {delays {}}} {
    set roles [dict get $params roles]
    set stages [dict get [sleep::chain $block $tables $roles] roles c]
    set arcs {}
    dict for {role entry} $roles {
        set cell [sleep::role_cell $block [dict get $entry pattern] $role]
        set base [sleep::base_of $cell]
        if {![dict exists $entry arcs $base]} {
            error "role $role names no arcs for $base"
        }
        dict for {use arc} [dict get $entry arcs $base] {
            set delay [expr {[dict exists $delays $cell $arc] ? [dict get $delays $cell $arc] : [sleep::arc_delay $root $cell $arc]}]
            dict set arcs $role $use [sleep::checked $delay "$cell arc $arc"]
        }
    }
    set first [expr {max([dict get $arcs p clock] + [dict get $arcs c from_p], [dict get $arcs g clock] + [dict get $arcs c from_g])}]
    return [expr {$first + ($stages - 1) * [dict get $arcs c ripple]}]
}

# Search

proc sleep::search {root out} {
    set params [sleep::params $root]
    set block [sleep::read_block [file join $root block adder8_block.v]]
    set tables [sleep::cell_tables $root $block]
    lassign [sleep::block_inputs $block $tables] clock data
    set ordered [sleep::order $block $tables]
    set count [llength [concat {*}[dict values $data]]]
    set ones [expr {(1 << $count) - 1}]
    set result [dict create inputs $data clock $clock]

    # the block on the drawn cells, from Liberty, every corner in one pass per level
    set corners [dict get $params corners]
    set leakages {}
    foreach corner $corners {
        set leakage [sleep::liberty_leakage [file join $root build lib keeperslice__$corner.lib] $tables]
        dict set result cells $corner $leakage
        lappend leakages $leakage
    }
    foreach level {0 1} {
        foreach corner $corners scan [sleep::scan $block $tables $leakages $level] {
            dict set result liberty $corner $level $scan
        }
    }
    set evaluation [sleep::evaluate $block $tables $ordered $ones 1]
    foreach corner $corners {
        dict set result liberty $corner ones [dict create code $ones \
            total [dict get [sleep::block_leakage $block $tables [dict get $result cells $corner] $evaluation] total]]
    }

    # sleep state: over every state, the least of the worst ratio to each choice
    # corner's least state
    set choice [dict get $params choice_corners]
    set bounds [lmap corner $choice {
        expr {min([dict get $result liberty $corner 0 least], [dict get $result liberty $corner 1 least])}}]
    set choice_leakages [lmap corner $choice {dict get $result cells $corner}]
    set states {}
    foreach level {0 1} {
        set best [lindex [sleep::scan $block $tables $choice_leakages $level $bounds] end]
        lappend states [list [dict get $best code] $level] [dict get $best worst]
    }
    lassign [sleep::least $states "sleep state"] code level
    set sleep [dict create code $code clock $level]
    dict set result sleep $sleep

    # the sleep state beside the least states of each choice corner and the all-ones vector
    set candidates [list [list $code $level]]
    foreach corner $choice {
        foreach candidate_level {1 0} {
            lappend candidates [list [dict get $result liberty $corner $candidate_level least_code] $candidate_level]
        }
    }
    lappend candidates [list $ones 1]
    set unique {}
    foreach candidate $candidates {
        if {$candidate ni $unique} {
            lappend unique $candidate
        }
    }
    set rows {}
    foreach candidate $unique {
        lassign $candidate candidate_code candidate_level
        set evaluation [sleep::evaluate $block $tables $ordered $candidate_code $candidate_level]
        set row [dict create code $candidate_code clock $candidate_level]
        set worst 0.0
        foreach corner $corners {
            set total [dict get [sleep::block_leakage $block $tables [dict get $result cells $corner] $evaluation] total]
            dict set row $corner $total
            set position [lsearch -exact $choice $corner]
            if {$position >= 0} {
                set worst [expr {max($worst, $total / [lindex $bounds $position])}]
            }
        }
        dict set row worst $worst
        lappend rows $row
    }
    dict set result candidates $rows
    dict set result bounds [concat {*}[lmap corner $choice bound $bounds {list $corner $bound}]]

    # instance states in the sleep state, with the fast devices off in each static one
    set evaluation [sleep::evaluate $block $tables $ordered [dict get $sleep code] [dict get $sleep clock]]
    set instance_states {}
    foreach instance $ordered {
        lassign $instance name cell
        set table [dict get $tables $cell]
        set state [dict get $evaluation states $name]
        set off {}
        if {[dict get $table kind] eq "static"} {
            set off [dict get [ks::off_state $table $state] fast]
        }
        dict set instance_states $name [dict create cell $cell state $state off $off]
    }
    dict set result states $instance_states

    # fast or mixed, at schematic level
    set schematic {}
    foreach corner $choice {
        foreach cell [dict get $params cells] {
            dict set schematic $corner $cell [sleep::cell_results $root $cell $corner \
                [file join $root build study sleep cell $corner $cell]]
        }
        dict set schematic $corner tap_1 {{} 0.0}
    }
    set typical [dict get $params block_corner]
    dict set result agreement [sleep::agreement [dict get $schematic $typical] [dict get $result cells $typical] \
        [dict get $params schematic_percent]]
    dict set result combinations [sleep::combinations $root $block $params $sleep $schematic]
    dict set result schematic $schematic

    sleep::write_dict $out study/sleep/run.tcl $result
}

# Every combination of the roles' options, each with its longest chain and its
# leakage at schematic level. Instance states follow from the logic alone, so the
# means come from one histogram per set of instance pins.
proc sleep::combinations {root block params sleep schematic} {
    set choice [dict get $params choice_corners]
    set lists {}
    dict for {role entry} [dict get $params roles] {
        set options [list base]
        dict for {option setting} [dict get $params options] {
            if {[dict get $setting role] eq $role} {
                lappend options $option
            }
        }
        lappend lists $options
    }
    set combinations [list {}]
    foreach options $lists {
        set grown {}
        foreach combination $combinations {
            foreach option $options {
                lappend grown [concat $combination [list $option]]
            }
        }
        set combinations $grown
    }

    set histograms {}
    set rows {}
    foreach combination $combinations {
        set variant $block
        foreach option $combination {
            if {$option ne "base"} {
                set variant [sleep::substitute $variant $params $option]
            }
        }
        set tables [sleep::cell_tables $root $variant]
        set shape [lmap instance [dict get $variant instances] {list [lindex $instance 0] [dict keys [lindex $instance 2]]}]
        foreach level {0 1} {
            if {![dict exists $histograms $shape $level]} {
                dict set histograms $shape $level [sleep::histogram $variant $tables $level]
            }
        }
        set evaluation [sleep::evaluate $variant $tables [sleep::order $variant $tables] [dict get $sleep code] [dict get $sleep clock]]
        set row [dict create options $combination \
            cells [dict map {role entry} [dict get $params roles] {sleep::role_cell $variant [dict get $entry pattern] $role}] \
            chain [sleep::chain_delay $root $variant $tables $params]]
        foreach corner $choice {
            set leakage [dict get $schematic $corner]
            foreach level {0 1} {
                dict set row $corner $level [sleep::histogram_mean [dict get $histograms $shape $level] $variant $tables $leakage]
            }
            dict set row $corner sleep [dict get [sleep::block_leakage $variant $tables $leakage $evaluation] total]
        }
        lappend rows $row
    }
    return $rows
}

# The combination of least cost: the leakage it adds over every vector (the mean of
# both clock levels) less the delay it takes off the longest chain over the exchange
# rate, both at the block corner and against the block as netlisted (the first row),
# among the combinations that leak no more than the sleep tie above it in the sleep
# state. Of equal costs the first listed wins.
proc sleep::choose_combination {rows params} {
    set rate [sleep::checked [dict get $params exchange_ps_per_nw] "exchange rate"]
    set tie [expr {[sleep::checked [dict get $params sleep_tie_percent] "sleep tie"] / 100.0}]
    set corner [dict get $params block_corner]
    set base [lindex $rows 0]
    if {[lsort -unique [dict get $base options]] ne "base"} {
        error "the first combination is not the block as netlisted"
    }
    set base_mean [expr {([dict get $base $corner 0] + [dict get $base $corner 1]) / 2.0}]
    set base_sleep [dict get $base $corner sleep]
    set scored {}
    set candidates {}
    set index 0
    foreach row $rows {
        set mean [expr {([sleep::checked [dict get $row $corner 0] "CLK-low mean"] + [sleep::checked [dict get $row $corner 1] "CLK-high mean"]) / 2.0}]
        set gained [expr {[dict get $base chain] - [sleep::checked [dict get $row chain] "chain delay"]}]
        set added [expr {$mean - $base_mean}]
        set cost [expr {$added - $gained / $rate}]
        set allowed [expr {[dict get $row $corner sleep] <= $base_sleep * (1.0 + $tie)}]
        lappend scored [dict merge $row [dict create gained $gained added $added cost $cost allowed $allowed]]
        if {$allowed} {
            lappend candidates $index $cost
        }
        incr index
    }
    set chosen [sleep::least $candidates "cost of the combinations"]
    return [dict create rows $scored chosen $chosen]
}

proc sleep::main {root arguments} {
    lassign $arguments command first second
    switch -- $command {
        cell-deck { if {[llength $arguments] == 4} { return [sleep::cell_deck $root $first $second [lindex $arguments 3]] } }
        search { if {[llength $arguments] == 2} { return [sleep::search $root $first] } }
        page { if {[llength $arguments] == 2} { return [sleep::page $root $first] } }
    }
    error "usage: tclsh study/sleep/run.tcl cell-deck CELL CORNER FOLDER | search OUT | page OUT"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sleep::main $root $argv} message]} {
        puts stderr "sleep study: $message"
        exit 1
    }
}
