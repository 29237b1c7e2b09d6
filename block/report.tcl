# Figures page of the routed block: tclsh block/report.tcl REPORTS OUT

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root gen table.tcl]

namespace eval block {
    variable tap_prefix TAP_
    variable filler_prefix FILLER_

    # report_wire_length prints hundredths of a micron
    variable wire_tolerance 0.005
}

proc block::is_decimal {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)$} $text]
}

proc block::number {text what} {
    if {![block::is_decimal $text]} {
        error "$what: '$text' is not a number"
    }
    return $text
}

proc block::area {value} {
    return [format %.2f $value]
}

# Netlist and LEF

# Instances of a structural netlist, as a dict of master to count
proc block::read_netlist {path} {
    set text [ks::read_text $path netlist]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    set counts [dict create]
    set names {}
    foreach {match master name} [regexp -all -inline {([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(\s*\.} $text] {
        dict incr counts $master
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "netlist $path: no cell instance found"
    }
    return $counts
}

# SIZE of a macro or site in its LEF file, as {width height}
# Instances of one master with their pin connections, as {name {pin net ...}}
proc block::connections {path master} {
    set text [ks::read_text $path netlist]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    set found {}
    foreach {match name body} [regexp -all -inline "(?:^|\\s)$master\\s+(\\S+)\\s*\\((\[^;\]*)\\)\\s*;" $text] {
        set pins {}
        foreach {pair pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
            lappend pins $pin $net
        }
        lappend found $name $pins
    }
    return $found
}

# Which XOR instances are fast and which mixed, with the net on each one's B
proc block::xor_lines {netlist} {
    set fast [block::connections $netlist xor2_1]
    set mixed [block::connections $netlist xor2_1_mixed]
    if {[dict size $fast] == 0 && [dict size $mixed] == 0} {
        return {}
    }
    set lines [list "## XOR instances" ""]
    lappend lines "xor2_1 is fast on its B-rising arcs, and xor2_1_mixed is the assigner's variant, which leaks less in the sleep states and is slower on those arcs by up to the penalty. The carry ripples to the last sum, so the netlist gives the fast cell only to the XOR whose B is the last carry." ""
    set rows {}
    foreach {cell instances} [list xor2_1 $fast xor2_1_mixed $mixed] {
        if {[dict size $instances] == 0} continue
        set names [lsort -dictionary [dict keys $instances]]
        set nets [lsort -unique [lmap name $names {dict get $instances $name B}]]
        lappend rows [list $cell [llength $names] [join $names {, }] [join $nets {, }]]
    }
    lappend lines {*}[block::table {cell instances names "nets on B"} $rows] ""
    return $lines
}

proc block::lef_size {path kind name} {
    set text [ks::read_text $path LEF]
    set pattern "\\m$kind\\s+[string map {. \\.} $name]\\s.*?\\mSIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;.*?\\mEND\\s+[string map {. \\.} $name]\\M"
    if {![regexp $pattern $text -> width height]} {
        error "LEF $path: no $kind $name with a SIZE"
    }
    return [list [block::number $width "LEF $path SIZE of $name"] [block::number $height "LEF $path SIZE of $name"]]
}

# Rows and components of the final DEF

proc block::read_def {path} {
    set text [ks::read_text $path DEF]
    if {![regexp -line {^UNITS DISTANCE MICRONS (\d+) ;$} $text -> dbu]} {
        error "DEF $path: no UNITS DISTANCE MICRONS line"
    }
    set rows {}
    foreach {match x y count step} [regexp -all -line -inline \
            {^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;$} $text] {
        lappend rows [list [expr {double($x) / $dbu}] [expr {double($y) / $dbu}] $count [expr {double($step) / $dbu}]]
    }
    if {[llength $rows] == 0} {
        error "DEF $path: no ROW lines"
    }
    if {![regexp {\nCOMPONENTS (\d+) ;\n(.*?)\nEND COMPONENTS\n} $text -> declared body]} {
        error "DEF $path: no COMPONENTS section"
    }
    set components {}
    foreach line [split $body \n] {
        if {[regexp {^\s*-\s+(\S+)\s+(\S+)} $line -> name master]} {
            lappend components [list $name $master]
        } elseif {![regexp {^\s+\+} $line]} {
            error "DEF $path: cannot read the component line '$line'"
        }
    }
    if {[llength $components] != $declared} {
        error "DEF $path: COMPONENTS declares $declared but lists [llength $components]"
    }
    return [dict create rows $rows components $components dbu $dbu nets [block::read_nets $path $text]]
}

# Routed wiring of the NETS section, per layer: the centre-line length and the
# extensions that segment ends carry of their own, in database units
proc block::read_nets {path text} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^NETS \d+ ;$}]
    set last [lsearch -exact $lines "END NETS"]
    if {$first < 0 || $last < $first} {
        error "DEF $path: no NETS section"
    }
    regexp {\d+} [lindex $lines $first] declared

    set lengths [dict create]
    set ends [dict create]
    set count 0
    set net ""
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set line [string trim [lindex $lines $index]]
        set tokens [regexp -all -inline {\S+} $line]
        set where "DEF $path, line [expr {$index + 1}]"
        set position 0
        if {[lindex $tokens 0] eq "-"} {
            if {$net ne ""} {
                error "$where: net $net is not closed by ';' before '$line'"
            }
            set net [lindex $tokens 1]
            if {$net eq ""} {
                error "$where: cannot read '$line'"
            }
            incr count
            set supply 0
            set routed 0
            set wiring {}
            set position 2
        } elseif {$net eq "" && [llength $tokens] > 0} {
            error "$where: cannot read '$line'"
        }
        if {[catch {
            while {$position < [llength $tokens]} {
                set token [lindex $tokens $position]
                set key [lindex $tokens $position+1]
                if {$token eq "(" && !$routed} {
                    set close [lsearch -exact -start $position $tokens )]
                    if {$close - $position ni {3 5}} {
                        error "cannot read"
                    }
                    set position [expr {$close + 1}]
                } elseif {$token eq "+" && $key in {ROUTED FIXED COVER NOSHIELD}} {
                    lassign [block::routing $tokens [expr {$position + 2}]] position layer segments extensions
                    lappend wiring $layer $segments $extensions
                    set routed 1
                } elseif {$token eq "NEW" && $routed} {
                    lassign [block::routing $tokens [expr {$position + 1}]] position layer segments extensions
                    lappend wiring $layer $segments $extensions
                } elseif {$token eq "+" && $key in {USE SOURCE WEIGHT}} {
                    set value [lindex $tokens $position+2]
                    if {![regexp {^\w+$} $value]} {
                        error "cannot read"
                    }
                    if {$key eq "USE" && $value in {POWER GROUND}} {
                        set supply 1
                    }
                    incr position 3
                } elseif {$token eq ";" && $position == [llength $tokens] - 1} {
                    # supply nets are left out, as report_wire_length leaves them out
                    if {!$supply} {
                        foreach {layer segments extensions} $wiring {
                            dict set lengths $layer [expr {([dict exists $lengths $layer] ? [dict get $lengths $layer] : 0) + [tcl::mathop::+ 0 {*}$segments]}]
                            if {[llength $extensions] > 0} {
                                dict lappend ends $layer {*}$extensions
                            }
                        }
                    }
                    set net ""
                    incr position
                } else {
                    error "cannot read"
                }
            }
        } message]} {
            if {$message eq "cannot read"} {
                error "$where: cannot read '$line'"
            }
            error "$where: $message in '$line'"
        }
    }
    if {$net ne ""} {
        error "DEF $path: net $net is not closed by ';' before END NETS"
    }
    if {$count != $declared} {
        error "DEF $path: NETS declares $declared but lists $count"
    }
    return [dict create lengths $lengths ends $ends]
}

# ( x y [extension] ), where * repeats the coordinate of the point before
proc block::point {tokens position previous} {
    set close [lsearch -exact -start $position $tokens )]
    set inside [lrange $tokens $position+1 $close-1]
    if {[lindex $tokens $position] ne "(" || [llength $inside] ni {2 3}} {
        error "cannot read"
    }
    lassign $inside x y extension
    set point {}
    foreach value [list $x $y] before $previous {
        if {$value eq "*" && $before ne ""} {
            set value $before
        } elseif {![regexp {^-?\d+$} $value]} {
            error "cannot read"
        }
        lappend point $value
    }
    if {$extension ne "" && ![regexp {^\d+$} $extension]} {
        error "cannot read"
    }
    return [list [expr {$close + 1}] $point $extension]
}

# LAYER [TAPER | TAPERRULE rule] [STYLE n] and its points, vias and patches,
# as the next position, the layer, the segment lengths and the extensions of
# segment ends
proc block::routing {tokens position} {
    set layer [lindex $tokens $position]
    if {![regexp {^[A-Za-z]\w*$} $layer] || $layer eq "NEW"} {
        error "cannot read"
    }
    incr position
    while {[lindex $tokens $position] in {TAPER TAPERRULE STYLE}} {
        incr position [expr {[lindex $tokens $position] eq "TAPER" ? 1 : 2}]
    }
    lassign [block::point $tokens $position {}] position last extension
    set segments {}
    set extensions {}
    set via ""
    while {$position < [llength $tokens]} {
        set token [lindex $tokens $position]
        if {$token in {; NEW +}} {
            break
        }
        if {$token eq "MASK"} {
            if {![regexp {^\d+$} [lindex $tokens $position+1]]} {
                error "cannot read"
            }
            incr position 2
        } elseif {$token eq "("} {
            # a via moves the path to its other layer, which the DEF does not name here
            if {$via ne ""} {
                error "a point after the via $via"
            }
            lassign [block::point $tokens $position $last] position point next
            lassign $last x0 y0
            lassign $point x1 y1
            if {$x0 != $x1 && $y0 != $y1} {
                error "a diagonal segment"
            }
            lappend segments [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
            foreach value [list $extension $next] {
                if {$value ne ""} {
                    lappend extensions $value
                }
            }
            set last $point
            set extension $next
        } elseif {$token eq "VIRTUAL"} {
            lassign [block::point $tokens [expr {$position + 1}] $last] position last extension
            if {$extension ne ""} {
                error "cannot read"
            }
        } elseif {$token eq "RECT"} {
            set box [lrange $tokens $position+1 $position+6]
            if {[lindex $box 0] ne "(" || [lindex $box 5] ne ")"} {
                error "cannot read"
            }
            foreach value [lrange $box 1 4] {
                if {![regexp {^-?\d+$} $value]} {
                    error "cannot read"
                }
            }
            incr position 7
        } elseif {[regexp {^[A-Za-z_][\w.\[\]/-]*$} $token]} {
            set via $token
            incr position
            if {[lindex $tokens $position] in {N S E W FN FS FE FW}} {
                incr position
            }
        } else {
            error "cannot read"
        }
    }
    return [list $position $layer $segments $extensions]
}

# OpenROAD's reports

# report_cell_usage -verbose, as the total and a dict of master to {count area}
proc block::read_cell_usage {path} {
    set text [ks::read_text $path "cell usage report"]
    if {![regexp -line {^\s+Total\s+(\d+)\s+(\S+)$} $text -> total_count total_area]} {
        error "cell usage report $path: no Total line"
    }
    block::number $total_area "cell usage report $path total area"
    set at [string first "Cell instance report:" $text]
    if {$at < 0} {
        error "cell usage report $path: no instance report"
    }
    set masters [dict create]
    foreach line [lrange [split [string range $text $at end] \n] 1 end] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s+(\S+)\s+(\d+)\s+(\S+)$} $line -> master count area]} {
            error "cell usage report $path: cannot read '$line'"
        }
        dict set masters $master [list $count [block::number $area "cell usage report $path area of $master"]]
    }
    if {[dict size $masters] == 0} {
        error "cell usage report $path: the instance report is empty"
    }
    return [dict create count $total_count area $total_area masters $masters]
}

# report_wire_length -detailed_route -summary, as a list of {layer length}
proc block::read_wire_length {path} {
    set text [ks::read_text $path "wire length report"]
    if {![regexp {Detailed route wire length by layer:\nLayer\s+Wire length\s+Percentage\n-+\n(.*?)\n-+\n?$} $text -> body]} {
        error "wire length report $path: no table of wire length by layer"
    }
    set layers {}
    foreach line [split $body \n] {
        if {![regexp {^(\S+)\s+(\S+)um\s+\d+%$} $line -> layer length]} {
            error "wire length report $path: cannot read '$line'"
        }
        lappend layers [list $layer [block::number $length "wire length report $path, $layer"]]
    }
    return $layers
}

# DRT's count, held against the entries of its violation report
proc block::read_violations {route_path drc_path} {
    set text [string trim [ks::read_text $route_path "route report"]]
    if {![regexp {^detailed-route violations: (\d+)$} $text -> count]} {
        error "route report $route_path: cannot read '$text'"
    }
    set entries 0
    foreach line [split [ks::read_text $drc_path "violation report"] \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: } $line]} {
            incr entries
        } elseif {![regexp {^\s+(srcs:|bbox = |congestion)} $line]} {
            error "violation report $drc_path: cannot read '$line'"
        }
    }
    if {$entries != $count} {
        error "route report $route_path gives $count violations, but $drc_path lists $entries"
    }
    return $count
}

# Routing layer WIDTH in the technology LEF, as a dict of layer to microns
proc block::layer_widths {path} {
    set widths [dict create]
    set layer ""
    set routing 0
    foreach line [split [ks::read_text $path "technology LEF"] \n] {
        set line [string trim $line]
        if {[regexp {^LAYER (\S+)$} $line -> name]} {
            set layer $name
            set routing 0
        } elseif {$layer eq ""} {
            continue
        } elseif {$line eq "END $layer"} {
            set layer ""
        } elseif {[regexp {^TYPE ROUTING ;} $line]} {
            set routing 1
        } elseif {$routing && ![dict exists $widths $layer] && [regexp {^WIDTH (\S+) ;} $line -> width]} {
            dict set widths $layer [block::number $width "technology LEF $path WIDTH of $layer"]
        }
    }
    return $widths
}

# report_wire_length against the DEF's routed segments, layer by layer; returns
# the extensions that segment ends carry of their own
proc block::compare_wires {wires nets dbu widths} {
    variable wire_tolerance

    # report_wire_length counts a wire as its rectangle less one width, so an end with its own extension e comes w/2 - e short
    set summed [dict create]
    dict for {layer length} [dict get $nets lengths] {
        set short 0.0
        if {[dict exists $nets ends $layer]} {
            if {![dict exists $widths $layer]} {
                error "DEF wires on $layer end with extensions of their own, but the technology LEF gives $layer no WIDTH"
            }
            set half [expr {[dict get $widths $layer] * $dbu / 2.0}]
            foreach extension [dict get $nets ends $layer] {
                set short [expr {$short + $half - $extension}]
            }
        }
        dict set summed $layer [expr {($length - $short) / $dbu}]
    }

    set reported [dict create]
    foreach row $wires {
        dict set reported {*}$row
    }
    foreach layer [lsort -dictionary -unique [concat [dict keys $reported] [dict keys $summed]]] {
        set from_def [expr {[dict exists $summed $layer] ? [dict get $summed $layer] : 0.0}]
        if {![dict exists $reported $layer]} {
            if {$from_def != 0} {
                error "wire length on $layer is [format %.2f $from_def] um from the DEF's routed segments, but report_wire_length gives no $layer"
            }
            continue
        }
        set from_report [dict get $reported $layer]
        if {![dict exists $summed $layer] && $from_report != 0} {
            error "wire length on $layer is $from_report um in report_wire_length, but the DEF has no routed segment on $layer"
        }
        if {abs($from_def - $from_report) > $wire_tolerance + 1e-9} {
            error "wire length on $layer is $from_report um in report_wire_length but [format %.2f $from_def] um from the DEF's routed segments"
        }
    }
    return [concat {*}[dict values [dict get $nets ends]]]
}

# Figures

proc block::collect {reports netlist cells lef_dir tech_lef} {
    variable tap_prefix
    variable filler_prefix

    set def [block::read_def [file join $reports final.def]]
    set placed [block::read_cell_usage [file join $reports placed_area.rpt]]
    set final [block::read_cell_usage [file join $reports final_area.rpt]]
    set wires [block::read_wire_length [file join $reports wire_length.rpt]]
    set violations [block::read_violations [file join $reports route.rpt] [file join $reports drt.rpt]]
    set netlist_counts [block::read_netlist $netlist]
    set extensions [block::compare_wires $wires [dict get $def nets] [dict get $def dbu] [block::layer_widths $tech_lef]]

    # core from the rows
    lassign [block::lef_size [file join $lef_dir keeperslice_site.lef] SITE ks12t] site_width row_height
    set rows [dict get $def rows]
    lassign [lindex $rows 0] x0 - sites step
    set y0 [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 1}]]
    set y1 [expr {[tcl::mathfunc::max {*}[lmap row $rows {lindex $row 1}]] + $row_height}]
    foreach row $rows {
        lassign $row x - count row_step
        if {$x != $x0 || $count != $sites || abs($row_step - $site_width) > 1e-9} {
            error "DEF rows differ in origin, length or step, so the core is no rectangle"
        }
    }
    if {abs(($y1 - $y0) - [llength $rows] * $row_height) > 1e-9} {
        error "DEF rows leave gaps, so the core is no rectangle"
    }
    set width [expr {$sites * $site_width}]
    set height [expr {$y1 - $y0}]
    set core_area [expr {$width * $height}]

    # instances by role, with LEF SIZE areas
    set sizes [dict create]
    foreach cell $cells {
        dict set sizes $cell [block::lef_size [file join $lef_dir $cell.lef] MACRO $cell]
    }
    set roles [dict create netlist {} tap {} filler {}]
    foreach component [dict get $def components] {
        lassign $component name master
        if {![dict exists $sizes $master]} {
            error "DEF component $name is a $master, which is not among the cells ($cells)"
        }
        if {[string match $tap_prefix* $name]} {
            set role tap
        } elseif {[string match $filler_prefix* $name]} {
            set role filler
        } else {
            set role netlist
        }
        dict lappend roles $role $master
    }
    set counts [dict create]
    set areas [dict create]
    foreach role {netlist tap filler} {
        dict set areas $role 0.0
        foreach master [dict get $roles $role] {
            dict set counts $role $master [expr {[dict exists $counts $role $master] ? [dict get $counts $role $master] + 1 : 1}]
            lassign [dict get $sizes $master] w h
            dict set areas $role [expr {[dict get $areas $role] + $w * $h}]
        }
    }
    if {[llength [dict get $roles netlist]] == 0 || [llength [dict get $roles tap]] == 0} {
        error "DEF holds no netlist instances or no taps"
    }

    # the DEF must hold the netlist as it is
    set placed_counts [dict get $counts netlist]
    if {[lsort -stride 2 $placed_counts] ne [lsort -stride 2 $netlist_counts]} {
        error "DEF instances ($placed_counts) differ from the netlist ($netlist_counts)"
    }

    # OpenROAD's cell area against LEF SIZE: before filling, cells and taps; after it, all
    set before [expr {[dict get $areas netlist] + [dict get $areas tap]}]
    set after [expr {$before + [dict get $areas filler]}]
    if {[block::area $before] ne [block::area [dict get $placed area]]} {
        error "cell area before filling is [dict get $placed area] um2 in OpenROAD's report but [block::area $before] um2 by LEF SIZE"
    }
    if {[block::area $after] ne [block::area [dict get $final area]]} {
        error "cell area after filling is [dict get $final area] um2 in OpenROAD's report but [block::area $after] um2 by LEF SIZE"
    }

    return [dict create width $width height $height rows [llength $rows] sites $sites \
        core_area $core_area sizes $sizes counts $counts areas $areas \
        reported_before [dict get $placed area] reported_after [dict get $final area] \
        wires $wires extensions $extensions violations $violations netlist $netlist]
}

proc block::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[join [lrepeat [llength $header] ---] |]|"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

proc block::markdown {data top note} {
    variable wire_tolerance

    set counts [dict get $data counts]
    set areas [dict get $data areas]
    set core_area [dict get $data core_area]
    set instances [tcl::mathop::+ {*}[dict values [dict get $counts netlist]]]
    set taps [tcl::mathop::+ {*}[dict values [dict get $counts tap]]]
    set fillers [expr {[dict size [dict get $counts filler]] ? [tcl::mathop::+ {*}[dict values [dict get $counts filler]]] : 0}]
    set cell_area [expr {[dict get $areas netlist] + [dict get $areas tap]}]
    set utilisation [format %.1f [expr {100.0 * $cell_area / $core_area}]]
    set full [expr {[block::area [expr {$cell_area + [dict get $areas filler]}]] eq [block::area $core_area]}]

    set filler_masters [lsort [dict keys [dict get $counts filler]]]
    if {[llength $filler_masters] > 0} {
        set filling "after placement [join $filler_masters { and }] fills every gap that is left"
    } else {
        set filling "placement leaves no gap to fill"
    }
    set lines [list "<!-- Generated by block/report.tcl; do not edit -->" "# The routed block" ""]
    lappend lines "The block $top is placed and routed on our cells by our OpenROAD flow (block/flow.tcl), and block/stream.py streams its GDS with the drawn cells in place of the LEF abstracts. tapcell puts tap_1 in every row, and $filling, so that no well overhang of one cell ends in a narrow slot beside another. The figures come from $note." ""
    lappend lines {*}[block::table {figure value} [list \
        [list core "[format %.2f [dict get $data width]] x [format %.2f [dict get $data height]] um, [dict get $data rows] rows of [dict get $data sites] sites"] \
        [list "core area" "[block::area $core_area] um2"] \
        [list "cell area" "[block::area $cell_area] um2 ($instances instances and $taps taps)"] \
        [list utilisation "$utilisation%"] \
        [list fillers "[string trim "$fillers [join $filler_masters { and }]"], [block::area [dict get $areas filler]] um2"] \
        [list "detailed-route violations" [dict get $data violations]]]] ""

    lappend lines "## Cell area" ""
    set sentence "The cell area counts the netlist's instances and the taps that tapcell placed, and leaves out the fillers. It equals the sum of their LEF SIZE areas, and OpenROAD's report_cell_usage gives the same [dict get $data reported_before] um2 before filling."
    if {$full} {
        append sentence " With the fillers the rows are full, at [dict get $data reported_after] um2 of cells in [block::area $core_area] um2 of core."
    } else {
        append sentence " With the fillers OpenROAD counts [dict get $data reported_after] um2 of cells in [block::area $core_area] um2 of core, so some sites are left empty."
    }
    lappend lines $sentence ""
    set rows {}
    foreach role {netlist tap filler} label {netlist taps fillers} {
        foreach master [lsort [dict keys [dict get $counts $role]]] {
            set count [dict get $counts $role $master]
            lassign [dict get $data sizes $master] w h
            lappend rows [list $master $label $count "[format %.2f $w] x [format %.2f $h]" [block::area [expr {$count * $w * $h}]]]
        }
    }
    lappend lines {*}[block::table {cell role instances "LEF SIZE (um)" "area (um2)"} $rows] ""
    lappend lines {*}[block::xor_lines [dict get $data netlist]]

    lappend lines "## Wire length" ""
    lappend lines "The table gives the signal wiring after detailed routing, layer by layer, as report_wire_length counts it. The supply rails and straps are not in it." ""
    set rows {}
    set total 0.0
    foreach layer [dict get $data wires] {
        lassign $layer name length
        lappend rows [list $name $length]
        set total [expr {$total + $length}]
    }
    lappend rows [list total [format %.2f $total]]
    lappend lines {*}[block::table {layer "wire length (um)"} $rows] ""
    set extensions [dict get $data extensions]
    set agree "The same lengths were also summed from the routed segments in the DEF, and they agree with report_wire_length within $wire_tolerance um on every layer"
    if {[llength $extensions] == 0} {
        append agree "."
    } elseif {[lsort -unique $extensions] eq "0"} {
        append agree " once half a wire width is taken off at each of the [llength $extensions] segment ends that the DEF writes with no extension, because report_wire_length counts a wire as its drawn rectangle less one width."
    } else {
        append agree " once each of the [llength $extensions] segment ends that the DEF writes with an extension of its own is cut back from half a wire width to that extension, because report_wire_length counts a wire as its drawn rectangle less one width."
    }
    lappend lines $agree
    return [join $lines \n]
}

proc block::page {reports out} {
    global root
    foreach name {KS_NETLIST KS_TOP KS_CELLS} {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            error "$name is not set (build the page with make)"
        }
    }
    set lef_dir [expr {[info exists ::env(KS_LEF_DIR)] ? $::env(KS_LEF_DIR) : [file join $root lef]}]
    if {[info exists ::env(KS_TECH_LEF)] && [string trim $::env(KS_TECH_LEF)] ne ""} {
        set tech_lef $::env(KS_TECH_LEF)
    } elseif {[info exists ::env(PDK_ROOT)]} {
        set tech_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    } else {
        error "PDK_ROOT is not set"
    }
    set note [ks::run_note $root build/block/block.md]
    set data [block::collect $reports $::env(KS_NETLIST) $::env(KS_CELLS) $lef_dir $tech_lef]
    ks::write_text $out [block::markdown $data $::env(KS_TOP) $note]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh block/report.tcl REPORTS OUT"
        exit 1
    }
    if {[catch {block::page {*}$argv} message]} {
        puts stderr "block/report.tcl: $message"
        exit 1
    }
}
