# Markdown datasheet of one cell: tclsh char/datasheet.tcl CELL OUT PNG_NAME ?EXTRACTION_RESULTS?

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root gen table.tcl]
foreach part {libread corners deck switch extraction} {
    source [file join $here $part.tcl]
}

namespace eval ks {
    variable datasheet_corners {tt_025C_1v80 ss_100C_1v60 ff_100C_1v95}
    variable datasheet_typical tt_025C_1v80
    variable datasheet_slews {0.03 0.2 1.0}
    variable datasheet_loads {0.0015 0.01 0.06}
    variable datasheet_units {
        time_unit 1ns
        voltage_unit 1V
        leakage_power_unit 1nW
        capacitive_load_unit {1, pf}
    }
}

# A number to the given significant digits, without an exponent
proc ks::significant {value digits} {
    if {$value == 0} {
        return 0
    }
    set decimals [expr {$digits - 1 - int(floor(log10(abs($value))))}]
    return [format %.*f [expr {max($decimals, 0)}] $value]
}

proc ks::markdown_table {header rows} {
    set lines [list "| [join $header { | }] |"]
    lappend lines "|[join [lrepeat [llength $header] ---] |]|"
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

proc ks::read_lef_size {path cell} {
    set text [ks::read_text $path LEF]
    if {![regexp "MACRO\\s+$cell\\s" $text]} {
        error "LEF $path: no macro $cell"
    }
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]
            || ![ks::is_number $width] || ![ks::is_number $height]} {
        error "LEF $path: no SIZE of $cell"
    }
    return [list $width $height]
}

# Size of one macro of a LEF file that holds many, from its own block
proc ks::read_macro_size {path cell} {
    set text [ks::read_text $path LEF]
    if {![regexp "\nMACRO\\s+$cell\\s*\n(.*?)\nEND\\s+$cell\\s*\n" $text -> body]} {
        error "LEF $path: no macro $cell"
    }
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]
            || ![ks::is_number $width] || ![ks::is_number $height]} {
        error "LEF $path: no SIZE of $cell"
    }
    return [list $width $height]
}

# Our cell beside its nearest sky130_fd_sc_hd cell
proc ks::size_comparison {cell width height nearest nearest_width nearest_height} {
    set ratio [expr {$width * $height / ($nearest_width * $nearest_height)}]
    return "$cell is $width um wide against $nearest_width um for $nearest, on a row $height um high against $nearest_height um, so it takes [format %.2f $ratio] times the area."
}

proc ks::read_cell_liberty {path cell} {
    variable datasheet_units
    set library [ks::parse_liberty $path]
    dict for {key value} $datasheet_units {
        if {[catch {ks::attribute $library $key} found] || $found ne $value} {
            error "Liberty $path: $key is not $value"
        }
    }
    if {[catch {ks::lib_cell_group $library $cell} group]} {
        error "Liberty $path: no cell $cell"
    }
    return $group
}

# The files of each corner's section of the kit's combined models, as the decks include them
proc ks::model_rows {root pdk_root} {
    variable datasheet_corners
    set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
    set base [file join $pdk_root sky130A libs.tech combined]
    set rows {}
    foreach corner $datasheet_corners {
        if {![dict exists $corners $corner]} {
            error "no corner $corner in the limits"
        }
        set process [dict get $corners $corner process]
        set files {}
        foreach line [ks::model_lines $pdk_root $process] {
            if {![regexp {^\.include\s+(\S+)$} $line -> path]} continue
            if {[string first $base/ $path] != 0} {
                error "model file $path lies outside the kit's combined models"
            }
            lappend files "`[string range $path [string length $base/] end]`"
        }
        if {[llength $files] == 0} {
            error "no model file in section $process"
        }
        lappend rows [list $corner $process [join $files {, }]]
    }
    return $rows
}

proc ks::describe {table} {
    set cell [dict get $table name]
    set kind [dict get $table kind]
    set functions [expr {[dict exists $table function] ? [dict get $table function] : {}}]
    set equations [join [lmap {pin function} $functions {string cat "$pin = $function"}] {, }]
    if {$equations eq "" && $kind ni {tap fill}} {
        return "$cell is a $kind cell."
    }
    switch -- $kind {
        tap {
            return "$cell is a well tap. It ties the n-well to VPWR and the substrate to VGND, and has no logic."
        }
        fill {
            return "$cell is a filler cell with no logic."
        }
        tie {
            return "$cell is a tie cell with $equations."
        }
        domino {
            return "$cell is a footed domino gate with $equations."
        }
    }
    set name gate
    if {[dict size $functions] == 1} {
        set function [lindex $functions 1]
        if {[regexp {^!(\w+)$} $function]} {
            set name inverter
        } elseif {[regexp {^\w+$} $function]} {
            set name buffer
        }
    }
    return "$cell is a $kind $name with $equations."
}

proc ks::pin_rows {table group} {
    set rows {}
    foreach port [dict get $table ports] {
        set found 0
        foreach pin [ks::children $group pg_pin] {
            if {[lindex $pin 1] ne $port} continue
            set type [ks::attribute $pin pg_type]
            switch -- $type {
                primary_power { set direction power }
                primary_ground { set direction ground }
                default { error "Liberty: pg_pin $port has pg_type $type" }
            }
            lappend rows [list $port $direction {}]
            set found 1
        }
        foreach pin [ks::children $group pin] {
            if {[lindex $pin 1] ne $port} continue
            set capacitance {}
            if {[dict exists [lindex $pin 2] capacitance]} {
                set capacitance [format %.2f [expr {[ks::attribute $pin capacitance] * 1e3}]]
            }
            lappend rows [list $port [ks::attribute $pin direction] $capacitance]
            set found 1
        }
        if {!$found} {
            error "Liberty: [lindex $group 1] has no pin $port"
        }
    }
    return $rows
}

proc ks::only_table {group kind what} {
    set found [ks::children $group $kind]
    if {[llength $found] != 1} {
        error "Liberty: $what has [llength $found] $kind tables"
    }
    return [lindex $found 0]
}

# Rows of arc, edge, slew, load, delay, transition and energy, and the points left out
proc ks::timing_rows {group} {
    variable datasheet_slews
    variable datasheet_loads
    set cell [lindex $group 1]
    set rows {}
    set missing {}
    foreach pin [ks::children $group pin] {
        if {[ks::attribute $pin direction] ne "output"} continue
        set to [lindex $pin 1]
        foreach timing [ks::children $pin timing] {
            set from [ks::attribute $timing related_pin]
            set what "$cell $from to $to"
            set power {}
            foreach internal [ks::children $pin internal_power] {
                if {[ks::attribute $internal related_pin] eq $from} {
                    set power $internal
                }
            }
            if {$power eq ""} {
                error "Liberty: $what has no internal_power"
            }
            # a domino data input only rises, so its arc has the rising tables alone
            set edges {}
            foreach edge {rise fall} {
                if {[llength [ks::children $timing cell_$edge]] > 0} {
                    lappend edges $edge
                }
            }
            if {[llength $edges] == 0} {
                error "Liberty: $what has neither cell_rise nor cell_fall"
            }
            foreach edge $edges {
                set delay [ks::only_table $timing cell_$edge $what]
                set transition [ks::only_table $timing ${edge}_transition $what]
                set energy [ks::only_table $power ${edge}_power $what]
                # lib_lookup finds an index by its text, so it gets the table's own text, 1 for 1.0
                lassign [ks::lib_values $delay] slews loads
                foreach wanted_slew $datasheet_slews {
                    foreach wanted_load $datasheet_loads {
                        set slew [lsearch -exact -real -inline $slews $wanted_slew]
                        set load [lsearch -exact -real -inline $loads $wanted_load]
                        if {$slew eq "" || $load eq ""} {
                            lappend missing "$wanted_slew ns and $wanted_load pF"
                            continue
                        }
                        lappend rows [list "$from to $to" $edge $wanted_slew $wanted_load \
                            [format %.1f [expr {[ks::lib_lookup $delay $slew $load] * 1e3}]] \
                            [format %.1f [expr {[ks::lib_lookup $transition $slew $load] * 1e3}]] \
                            [format %.2f [expr {[ks::lib_lookup $energy $slew $load] * 1e3}]]]
                    }
                }
            }
        }
    }
    return [list $rows [lsort -unique $missing]]
}

# Rows of pin, limit and its value at each corner
proc ks::limit_rows {groups} {
    variable datasheet_corners
    variable datasheet_typical
    set rows {}
    foreach pin [ks::children [dict get $groups $datasheet_typical] pin] {
        set name [lindex $pin 1]
        set key [expr {[ks::attribute $pin direction] eq "output" ? "max_capacitance" : "max_transition"}]
        set row [list $name [dict get {max_capacitance "max_capacitance (pF)" max_transition "max_transition (ns)"} $key]]
        foreach corner $datasheet_corners {
            set value {}
            ks::from_liberty $corner {
                foreach group [ks::children [dict get $groups $corner] pin] {
                    if {[lindex $group 1] eq $name} {
                        set value [ks::attribute $group $key]
                    }
                }
            }
            if {![ks::is_number $value]} {
                error "Liberty $corner: $key of pin $name is '$value', not a number"
            }
            lappend row [ks::lib_number_text $value]
        }
        lappend rows $row
    }
    return $rows
}

proc ks::lib_number_text {value} {
    return [format %.4g $value]
}

# Rows of state and leakage at each corner, then the cell's mean
proc ks::leakage_rows {groups} {
    variable datasheet_corners
    variable datasheet_typical
    set states [lmap entry [ks::children [dict get $groups $datasheet_typical] leakage_power] {
        ks::attribute $entry when
    }]
    set rows {}
    foreach state $states {
        set row [list "`$state`"]
        foreach corner $datasheet_corners {
            set value {}
            foreach entry [ks::children [dict get $groups $corner] leakage_power] {
                ks::from_liberty $corner {
                    if {[ks::attribute $entry when] eq $state} {
                        set value [ks::attribute $entry value]
                    }
                }
            }
            if {$value eq "" || ![ks::is_number $value]} {
                error "Liberty $corner: no leakage for state $state"
            }
            lappend row [ks::significant [expr {$value * 1e3}] 3]
        }
        lappend rows $row
    }
    set row [list "mean (cell_leakage_power)"]
    foreach corner $datasheet_corners {
        set value [ks::from_liberty $corner {
            ks::attribute [dict get $groups $corner] cell_leakage_power
        }]
        if {![ks::is_number $value]} {
            error "Liberty $corner: cell_leakage_power '$value' is not a number"
        }
        lappend row [ks::significant [expr {$value * 1e3}] 3]
    }
    lappend rows $row
    return $rows
}

# Depth-one groups of a Liberty group's body as {header body}, and the text outside them
proc ks::liberty_top {body} {
    set groups {}
    set outside {}
    set depth 0
    set boundary 0
    foreach brace [regexp -all -indices -inline {[{}]} $body] {
        set position [lindex $brace 0]
        if {[string index $body $position] eq "\{"} {
            if {$depth == 0} {
                set before [string range $body $boundary [expr {$position - 1}]]
                set cut [expr {max([string last ";" $before], [string last "\}" $before])}]
                append outside [string range $before 0 $cut]
                set header [string range $before [expr {$cut + 1}] end]
                set open $position
            }
            incr depth
        } else {
            incr depth -1
            if {$depth < 0} {
                error "a brace closes no group"
            }
            if {$depth == 0} {
                lappend groups [list [string trim $header] [string range $body [expr {$open + 1}] [expr {$position - 1}]]]
                set boundary [expr {$position + 1}]
            }
        }
    }
    if {$depth != 0} {
        error "a group is not closed"
    }
    append outside [string range $body $boundary end]
    return [list $groups $outside]
}

# Body of one cell group of the kit's Liberty and the library's leakage unit
proc ks::kit_cell_text {path cell} {
    set text [ks::read_text $path "kit Liberty"]
    # \u007b is an open brace, written so to keep this procedure's braces balanced
    set pattern "\\mcell\\s*\\(\\s*\"?[regsub -all {\W} $cell {\\&}]\"?\\s*\\)\\s*\\u007b"
    if {![regexp -indices $pattern $text match]} {
        error "kit Liberty $path: no cell $cell"
    }
    set open [lindex $match 1]
    if {![regexp {\mleakage_power_unit\s*:\s*"?([^";\s]+)"?\s*;} [string range $text 0 $open] -> unit]} {
        error "kit Liberty $path: no leakage_power_unit ahead of cell $cell"
    }
    set depth 0
    set position $open
    while {[regexp -indices -start $position {[{}]} $text brace]} {
        set position [lindex $brace 0]
        incr depth [expr {[string index $text $position] eq "\{" ? 1 : -1}]
        if {$depth == 0} {
            return [list $unit [string range $text [expr {$open + 1}] [expr {$position - 1}]]]
        }
        incr position
    }
    error "kit Liberty $path: cell $cell is not closed"
}

# Leakage states {when value ...} and mean of a kit cell, in the unit of our own Liberty
proc ks::read_kit_leakage {path cell} {
    variable datasheet_units
    lassign [ks::kit_cell_text $path $cell] unit body
    set where "kit Liberty $path: cell $cell"
    if {$unit ne [dict get $datasheet_units leakage_power_unit]} {
        error "kit Liberty $path: leakage_power_unit is $unit, not [dict get $datasheet_units leakage_power_unit]"
    }
    regsub -all {/\*.*?\*/} $body {} body
    if {[catch {ks::liberty_top $body} top]} {
        error "$where: $top"
    }
    lassign $top groups outside
    set states {}
    foreach group $groups {
        lassign $group header text
        if {![regexp {^leakage_power\s*\(\s*\)$} $header]} continue
        if {![regexp {\mwhen\s*:\s*"([^"]*)"\s*;} $text -> when]} {
            error "$where: a leakage_power has no when"
        }
        if {![regexp {\mvalue\s*:\s*([^;\s]+)\s*;} $text -> value] || ![ks::is_number $value]} {
            error "$where: the leakage_power of state $when has no numeric value"
        }
        lappend states $when $value
    }
    if {[llength $states] == 0} {
        error "$where: no leakage states"
    }
    if {![regexp {\mcell_leakage_power\s*:\s*([^;\s]+)\s*;} $outside -> mean] || ![ks::is_number $mean]} {
        error "$where: no numeric cell_leakage_power"
    }
    return [dict create states $states mean $mean]
}

proc ks::off_devices_text {fast} {
    set names {}
    dict for {device class} $fast {
        lappend names [expr {$class eq "full" ? "$device (full supply)" : $device}]
    }
    return [expr {[llength $names] == 0 ? "none" : [join $names {, }]}]
}

# Kit leakage and our fast devices that are off, for each of our states and then the mean.
# States are matched by the input states in which they hold, not by their text.
proc ks::kit_leakage_columns {table states kit nearest} {
    set inputs [lindex [ks::cell_pins $table] 0]
    set columns {}
    foreach when $states {
        set truth [ks::truth_list $when $inputs]
        set matches {}
        foreach {kit_when value} [dict get $kit states] {
            if {[catch {ks::truth_list $kit_when $inputs} kit_truth]} {
                error "$nearest: leakage state $kit_truth"
            }
            if {$kit_truth eq $truth} {
                lappend matches $value
            }
        }
        set cell [dict get $table name]
        if {[llength $matches] == 0} {
            error "$nearest has no leakage state that holds exactly where $when of $cell does"
        }
        if {[llength $matches] > 1} {
            error "$nearest has [llength $matches] leakage states that hold exactly where $when of $cell does"
        }
        set solution [ks::off_state $table [ks::when_state $when $inputs]]
        lappend columns [list [ks::significant [expr {[lindex $matches 0] * 1e3}] 3] \
            [ks::off_devices_text [dict get $solution fast]]]
    }
    lappend columns [list [ks::significant [expr {[dict get $kit mean] * 1e3}] 3] {}]
    return $columns
}

# Errors of the Liberty reader name no file, so we add it
proc ks::from_liberty {path script} {
    if {[catch {uplevel 1 $script} result]} {
        regsub {^Liberty:} $result "Liberty $path:" result
        error $result
    }
    return $result
}

# Falling arcs of a static cell's domino input at the slow corner, drawn against the
# same cell with its falling-only devices fast, from the static assigner's summary
proc ks::falling_section {path cell} {
    set summary [ks::read_text $path "assigner summary"]
    if {[catch {dict size $summary}]} {
        error "assigner summary $path: not a dict"
    }
    foreach key {cell confirmed params fall_only domino_input} {
        if {![dict exists $summary $key]} {
            error "assigner summary $path: no $key"
        }
    }
    if {[dict get $summary cell] ne $cell} {
        error "assigner summary $path is for [dict get $summary cell], not $cell"
    }
    lassign [dict get $summary confirmed] drawn fast
    if {[dict get $drawn code] ne "drawn" || [dict get $fast code] ne "falling_fast"} {
        error "assigner summary $path: the first two cells are not the drawn one and its falling-fast twin"
    }
    set params [dict get $summary params]
    set pin [dict get $summary domino_input]
    set devices [join [dict get $summary fall_only] {, }]
    set rows {}
    dict for {name delay} [dict get $drawn slow arcs] {
        if {![string match "${pin}_fall*" $name]} continue
        set other [dict get $fast slow arcs $name]
        if {![ks::is_number $delay] || ![ks::is_number $other]} {
            error "assigner summary $path: falling arc $name has no delay"
        }
        lappend rows [list $name [format %.1f $delay] [format %.1f $other] [format %+.1f%% [expr {($delay / $other - 1.0) * 100.0}]]]
    }
    if {[llength $rows] == 0} {
        error "assigner summary $path: no $pin-falling arc"
    }
    set lines [list "## $pin-falling arcs" ""]
    lappend lines "$pin comes from a domino output, so it falls only in precharge, and its falling arcs are never critical. [ks::word_list [dict get $summary fall_only]] switch only as $pin falls and are high-Vth. The table gives what that costs at [dict get $params precharge_corner], at schematic level with [dict get $params load_ff] fF on Y and a [dict get $params slew_ns] ns input slew, from the Vth assigner's whole-cell runs (see Vth assignment of $cell). An arc is named by the moving input and its edge, followed by the inputs held high." ""
    lappend lines {*}[ks::markdown_table [list arc "delay (ps)" "with $devices fast (ps)" slow-down] $rows]
    return $lines
}

proc ks::write_datasheet {root cell out png {extras {}}} {
    variable datasheet_corners
    variable datasheet_typical

    # sources
    set template [ks::read_template [file join $root template ks12t.tcl]]
    set table [ks::read_table [file join $root cells $cell.tcl] $template]
    set groups [dict create]
    foreach corner $datasheet_corners {
        set path [file join $root build lib keeperslice__$corner.lib]
        dict set groups $corner [ks::read_cell_liberty $path $cell]
    }
    lassign [ks::read_lef_size [file join $root build lef $cell.lef] $cell] width height
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [ks::model_rows $root $::env(PDK_ROOT)]
    if {[dict exists $table nearest]} {
        set kit_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
        set nearest_size [ks::read_macro_size $kit_lef [dict get $table nearest]]
    }
    set origin [ks::run_note $root build/datasheets/$cell.md]

    # figures
    set typical [dict get $groups $datasheet_typical]
    set typical_path [file join $root build lib keeperslice__$datasheet_typical.lib]
    ks::from_liberty $typical_path {
        set area [ks::attribute $typical area]
        set pins [ks::pin_rows $table $typical]
        lassign [ks::timing_rows $typical] timing missing
        set dont_use [expr {[dict exists [lindex $typical 2] dont_use]
            && [ks::attribute $typical dont_use] eq "true"}]
    }
    set leakage [ks::leakage_rows $groups]
    set beside_kit [expr {[dict get $table kind] eq "static" && [dict exists $table nearest]}]
    if {$beside_kit} {
        set kit_lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
            sky130_fd_sc_hd__$datasheet_typical.lib]
        set nearest [dict get $table nearest]
        set states [ks::from_liberty $typical_path {
            lmap entry [ks::children $typical leakage_power] {ks::attribute $entry when}
        }]
        set columns [ks::kit_leakage_columns $table $states [ks::read_kit_leakage $kit_lib $nearest] $nearest]
        set leakage [lmap row $leakage extra $columns {concat $row $extra}]
    }

    # consistency with the table and LEF
    if {abs($area - $width * $height) > 1e-4} {
        error "Liberty $typical_path: area $area um2 of $cell differs from its LEF size $width x $height"
    }
    if {[dict exists $table function]} {
        dict for {pin function} [dict get $table function] {
            set found {}
            foreach group [ks::children $typical pin] {
                if {[lindex $group 1] eq $pin} {
                    set found [ks::attribute $group function]
                }
            }
            if {$found ne $function} {
                error "Liberty $typical_path: function of $cell $pin is '$found', the table says '$function'"
            }
        }
    }

    # title and origin
    set lines [list "<!-- Generated by char/datasheet.tcl; do not edit -->" "# $cell" ""]
    lappend lines "Figures come from $origin, from ngspice runs on the netlist of `signoff extract` with the kit's combined models (see the specification for corners and thresholds, and Models below for the files)." ""
    set summary [ks::describe $table]
    if {$dont_use} {
        append summary " Liberty marks it dont_use, so synthesis does not pick it."
    }
    lappend lines $summary ""

    # pins
    lappend lines "## Pins" ""
    if {[lsearch -index 2 -not -exact $pins {}] >= 0} {
        lappend lines "Capacitance is at $datasheet_typical." ""
    }
    lappend lines {*}[ks::markdown_table {pin direction "capacitance (fF)"} $pins] ""

    # size
    set site [dict get $template site]
    lappend lines "## Size" ""
    set size_rows [list [list $cell $width $height [dict get $table sites] [format %.6g $area]]]
    if {[dict exists $table nearest]} {
        set nearest [dict get $table nearest]
        lassign $nearest_size nearest_width nearest_height
        lappend size_rows [list $nearest $nearest_width $nearest_height {} \
            [format %.6g [expr {$nearest_width * $nearest_height}]]]
        lappend lines [ks::size_comparison $cell $width $height $nearest $nearest_width $nearest_height] ""
    }
    lappend lines {*}[ks::markdown_table [list cell "width (um)" "height (um)" "sites ($site)" "area (um2)"] \
        $size_rows] ""

    # timing and energy
    lappend lines "## Timing and energy" ""
    if {[llength $timing] == 0 && [llength $missing] == 0} {
        lappend lines "$cell has no timing arcs." ""
    } else {
        lappend lines "The figures are at $datasheet_typical. Delay and transition are in ps, and energy is the internal energy per output edge in fJ." ""
        if {[llength $missing] > 0} {
            lappend lines "Liberty has no point at [join $missing {, }], so those rows are left out." ""
        }
        if {[llength $timing] > 0} {
            lappend lines {*}[ks::markdown_table \
                {arc "output edge" "input slew (ns)" "load (pF)" "delay (ps)" "transition (ps)" "energy (fJ)"} $timing] ""
        }
    }

    # limits
    set limits [ks::limit_rows $groups]
    if {[llength $limits] > 0} {
        lappend lines "## Limits" ""
        lappend lines "Liberty carries these limits, so a timing tool flags an overload instead of reading past the tables." ""
        lappend lines {*}[ks::markdown_table [concat pin limit $datasheet_corners] $limits] ""
    }

    # leakage
    lappend lines "## Leakage" ""
    set header [concat state $datasheet_corners]
    if {$beside_kit} {
        lappend lines "Leakage is in pW, for each input state and as the mean over the states. The $nearest column is the kit cell's own leakage at $datasheet_typical in the same input state, from the kit's Liberty. The two are not measured alike, because ours come from ngspice on the extracted cell and the kit's from its own Liberty. The last column names our fast devices ([join $ks::fast_models { and }]) that are off in that state, as a switch-level solution of the cell's devices finds them. A device marked full supply has VPWR on one side and VGND on the other. An unmarked one sits in a stack under another off device or has the same level on both sides, so it leaks far less." ""
        lappend header "$nearest at $datasheet_typical" "fast devices off"
    } elseif {[dict get $table kind] eq "domino"} {
        lappend lines "Leakage is in pW, for each input state and as the mean over the states. With CLK high and the function false the cell has two stable states, X high as a precharge leaves it and X low after a discharge. The figure given is the X-high one. A cell whose X was discharged stays discharged for milliseconds after its inputs fall, so its leakage in such a state depends on what came before." ""
    } elseif {[llength $leakage] > 1} {
        lappend lines "Leakage is in pW, for each input state and as the mean over the states." ""
    } else {
        lappend lines "Leakage is in pW. $cell has no input states, so only the mean is given." ""
    }
    lappend lines {*}[ks::markdown_table $header $leakage] ""

    set extraction [expr {[dict exists $extras -extraction] ? [dict get $extras -extraction] : ""}]
    if {[dict exists $extras -falling]} {
        lappend lines {*}[ks::falling_section [dict get $extras -falling] $cell] ""
    }

    # extracted beside schematic
    if {$extraction ne ""} {
        set section [ks::extraction_section [ks::read_extraction $extraction] $cell]
        while {[lindex $section end] eq ""} {
            set section [lrange $section 0 end-1]
        }
        lappend lines {*}$section ""
    }

    # models
    lappend lines "## Models" ""
    lappend lines "Every figure above comes from the kit's combined models, the section of `libs.tech/combined/sky130.lib.spice` under `\$PDK_ROOT/sky130A` that each corner names. The decks include that section's files directly, as listed here relative to `libs.tech/combined`. The kit's other model set gives different figures on the same netlist." ""
    lappend lines {*}[ks::markdown_table {corner section files} $models] ""

    # layout
    lappend lines "## Layout" "" "!\[$cell layout\]($png)"

    ks::write_text $out [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set extras [lrange $argv 3 end]
    if {[llength $argv] < 3 || [llength $extras] % 2 != 0
            || [llength [lsearch -all -inline -not -regexp [dict keys $extras] {^-(extraction|falling)$}]] > 0} {
        puts stderr "usage: tclsh char/datasheet.tcl CELL OUT PNG_NAME ?-extraction RESULTS? ?-falling ASSIGNER_SUMMARY?"
        exit 2
    }
    if {[catch {ks::write_datasheet $root {*}[lrange $argv 0 2] $extras} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
