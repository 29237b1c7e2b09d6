source [file join [file dirname [file normalize [info script]]] common.tcl]

set python $::env(PYTHON_EXE)
set work [makeDirectory edges_work]
set dump [file join $work ks12t.dump]
exec [info nameofexecutable] [file join $root check template_dump.tcl] \
    [file join $root template ks12t.tcl] $dump

# Run the check; returns {exit-code lines}, with the work folder left out of paths
proc run_check {args} {
    set log [file join $::work check.log]
    set code 0
    if {[catch {
        exec $::python [file join $::root check template_edges.py] {*}$args >& $log
    } message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    set handle [open $log r]
    set output [string trim [read $handle]]
    close $handle
    file delete $log
    return [list $code [split [string map [list $::work/ ""] $output] \n]]
}

# The case's GDS under the work folder; returns {path kind}
proc case_gds {name} {
    set case [file join $::cases $name.txt]
    set gds [file join $::work $name.gds]
    exec $::python [file join $::root check cases_to_gds.py] $case $gds
    set handle [open $case r]
    set kind [lindex [gets $handle] 2]
    close $handle
    return [list $gds $kind]
}

# A case without a cell line gives no kind, so the test names one
proc check_case {name {kind ""}} {
    lassign [case_gds $name] gds case_kind
    if {$kind eq ""} {
        set kind $case_kind
    }
    return [run_check $::dump $gds $kind]
}

proc write_file {name text} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Dump
test edges-dump {the dump gives one line per template key, values as given} -body {
    set handle [open $dump r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [expr {[llength $lines] == [dict size $template]}] [lsearch -inline $lines "nwell *"] [lsearch -inline $lines "tap_psdm *"]
} -result {1 {nwell 1.99 4.27} {tap_psdm 0.19 2.37}}

# Clean cells
test edges-clean {a static cell drawn to the template's numbers passes} -body {
    check_case edges_clean
} -result {0 {{template edges: 1 cells, 0 failures}}}

test edges-built-cells {the built inv_1 and tap_1 pass} -body {
    run_check $dump [file join $root build gds inv_1.gds] static [file join $root build gds tap_1.gds] tap
} -result {0 {{template edges: 2 cells, 0 failures}}}

# Just past each limit
test edges-ndiff-high {an n-diffusion top 5 nm above ndiff_top fails} -body {
    check_case edges_ndiff_high
} -result {1 {{edges_ndiff_high: ndiff_top: diffusion 0.325 0.780 1.055 1.435 in nsdm has its top at 1.435, above 1.430} {template edges: 1 cells, 1 failures}}}

test edges-pdiff-low {a p-diffusion bottom 5 nm below pdiff_bottom fails} -body {
    check_case edges_pdiff_low
} -result {1 {{edges_pdiff_low: pdiff_bottom: diffusion 0.325 2.165 1.055 3.170 in psdm has its bottom at 2.165, below 2.170} {template edges: 1 cells, 1 failures}}}

test edges-nwell-low {an nwell bottom 5 nm low fails} -body {
    check_case edges_nwell_low
} -result {1 {{edges_nwell_low: nwell: expected -0.190 1.990 1.570 4.270, got -0.190 1.985 1.570 4.270} {template edges: 1 cells, 1 failures}}}

test edges-nsdm-high {an nsdm top 5 nm high fails} -body {
    check_case edges_nsdm_high
} -result {1 {{edges_nsdm_high: nsdm: expected nsdm band 0.000 -0.190 1.380 1.990, got 0.000 -0.190 1.380 1.995} {template edges: 1 cells, 1 failures}}}

test edges-tap-static-psdm {a tap cell with the static psdm band fails} -body {
    check_case edges_tap_static_psdm
} -result {1 {{edges_tap_static_psdm: psdm: expected tap_psdm band 0.000 0.190 0.460 2.370, got 0.000 1.990 0.460 4.270} {template edges: 1 cells, 1 failures}}}

test edges-rail-narrow {a VGND rail 10 nm narrow fails} -body {
    check_case edges_rail_narrow
} -result {1 {{edges_rail_narrow: rail: met1 across the width at y 0.000 spans -0.235 to 0.235, expected 0.480 um centred on 0.000} {template edges: 1 cells, 1 failures}}}

test edges-rail-below-centre {a VGND rail that stops on its centre line is measured as a half rail, not as missing} -body {
    check_case edges_rail_below_centre
} -result {1 {{edges_rail_below_centre: rail: met1 across the width at y 0.000 spans -0.240 to 0.000, expected 0.480 um centred on 0.000} {template edges: 1 cells, 1 failures}}}

test edges-rail-above-centre {a VGND rail that starts on its centre line is measured as a half rail, not as missing} -body {
    check_case edges_rail_above_centre
} -result {1 {{edges_rail_above_centre: rail: met1 across the width at y 0.000 spans 0.000 to 0.240, expected 0.480 um centred on 0.000} {template edges: 1 cells, 1 failures}}}

test edges-rail-off-centre {a VGND rail 1 nm too wide and centred 1.5 nm high fails on its centre} -body {
    check_case edges_rail_off_centre
} -result {1 {{edges_rail_off_centre: rail: met1 across the width at y 0.000 spans -0.239 to 0.242, expected 0.480 um centred on 0.000} {template edges: 1 cells, 1 failures}}}

test edges-width-off {a cell 5 nm wider than 3 sites fails} -body {
    check_case edges_width_off
} -result {1 {{edges_width_off: width: 1.385 um is not a whole number of 0.460 um sites} {template edges: 1 cells, 1 failures}}}

test edges-built-kind {the built inv_1 checked as a tap fails on both implants} -body {
    run_check $dump [file join $root build gds inv_1.gds] tap
} -result {1 {{inv_1: nsdm: expected tap_nsdm band 0.000 2.370 1.380 3.890, got 0.000 -0.190 1.380 1.990} {inv_1: psdm: expected tap_psdm band 0.000 0.190 1.380 2.370, got 0.000 1.990 1.380 4.270} {template edges: 1 cells, 2 failures}}}

# Layouts that cannot be judged
test edges-missing-layer {a cell without met1 fails} -body {
    check_case edges_no_met1
} -result {1 {{edges_no_met1: layer: missing met1 68/20} {template edges: 1 cells, 1 failures}}}

test edges-missing-gds {a missing GDS fails} -body {
    run_check $dump [file join $work edges_absent.gds] static
} -result {1 {{edges_absent.gds: gds: no such file} {template edges: 1 cells, 1 failures}}}

test edges-unreadable-gds {a file that is no GDS fails} -body {
    run_check $dump [write_file edges_text.gds "not a stream\n"] static
} -match glob -result {1 {{edges_text.gds: gds: cannot be read: *} {template edges: 1 cells, 1 failures}}}

test edges-no-top-cell {a GDS without a cell fails} -body {
    check_case edges_no_cell static
} -result {1 {{edges_no_cell.gds: gds: expected one top cell, found 0 (none)} {template edges: 1 cells, 1 failures}}}

test edges-two-top-cells {a GDS with two top cells fails} -body {
    check_case edges_two_tops
} -match glob -result {1 {{edges_two_tops.gds: gds: expected one top cell, found 2 *} {template edges: 1 cells, 1 failures}}}

# Inputs the check cannot run on
test edges-garbled-dump {a dump line with one nwell value fails} -body {
    run_check [file join $cases edges_garbled_dump.txt] [file join $root build gds inv_1.gds] static
} -match glob -result {2 {{template edges: cannot run: template dump *edges_garbled_dump.txt: nwell needs two numbers, got '1.99'}}}

test edges-missing-key {a dump without the height line fails} -body {
    set handle [open $dump r]
    set text [regsub -line {^height .*\n} [read $handle] ""]
    close $handle
    run_check [write_file edges_short.dump $text] [file join $root build gds inv_1.gds] static
} -result {2 {{template edges: cannot run: template dump edges_short.dump: missing key height}}}

test edges-unknown-kind {an unknown kind fails} -body {
    run_check $dump [file join $root build gds inv_1.gds] nand
} -match glob -result {2 {{template edges: cannot run: */build/gds/inv_1.gds: unknown kind 'nand', expected one of static domino tap tie fill}}}

test edges-odd-arguments {a GDS without its kind fails} -body {
    run_check $dump [file join $root build gds inv_1.gds]
} -result {2 {{template edges: cannot run: usage: template_edges.py TEMPLATE_DUMP CELL.gds KIND [CELL.gds KIND ...]}}}

removeDirectory edges_work
finish
