# Figures page of the routed block: tclsh block/report.tcl REPORTS OUT

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root gen table.tcl]

namespace eval block {
    variable tap_prefix TAP_
    variable filler_prefix FILLER_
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
    return [dict create rows $rows components $components]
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

# Figures

proc block::collect {reports netlist cells lef_dir} {
    variable tap_prefix
    variable filler_prefix

    set def [block::read_def [file join $reports final.def]]
    set placed [block::read_cell_usage [file join $reports placed_area.rpt]]
    set final [block::read_cell_usage [file join $reports final_area.rpt]]
    set wires [block::read_wire_length [file join $reports wire_length.rpt]]
    set violations [block::read_violations [file join $reports route.rpt] [file join $reports drt.rpt]]
    set netlist_counts [block::read_netlist $netlist]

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
        wires $wires violations $violations]
}

proc block::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[join [lrepeat [llength $header] ---] |]|"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

proc block::markdown {data top note} {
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
    lappend lines {*}[block::table {layer "wire length (um)"} $rows]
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
    set note [ks::run_note $root build/block/block.md]
    set data [block::collect $reports $::env(KS_NETLIST) $::env(KS_CELLS) $lef_dir]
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
