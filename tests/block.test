source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root block report.tcl]

set work [file join $root build test block_work]
file delete -force $work
file mkdir $work
set pdk $env(PDK_ROOT)
set tech_lef [file join $pdk sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set page_case [file join $cases block_page]

# The cells that make builds, as the Makefile's CELLS. A make that writes anything on
# stderr fails here too, so a warning cannot pass as a cell name.
proc make_cells {makefile} {
    set command [list make -s --no-print-directory -C [file dirname $makefile] -f [file tail $makefile] \
        --eval {print-cells-for-test: ; @echo $(CELLS)} print-cells-for-test]
    if {[catch {exec {*}$command < /dev/null} output]} {
        error "cannot read CELLS from $makefile: [lindex [split $output \n] 0]"
    }
    if {[llength $output] == 0} {
        error "$makefile has no CELLS"
    }
    return $output
}

if {[catch {make_cells [file join $root Makefile]} cells]} {
    set cells_error $cells
    set cells {}
}

# The flow's own message when it stops, or the last lines of its output when it runs on
proc flow_error {args} {
    set settings [dict create PDK_ROOT $::pdk KS_CELLS $::cells KS_TOP block_case \
        KS_NETLIST [file join $::page_case netlist.v] KS_OUT [file join $::work out] {*}$args]
    set command [list env]
    dict for {name value} $settings {
        lappend command $name=$value
    }
    lappend command openroad -no_init -exit [file join $::root block flow.tcl]
    if {![catch {exec {*}$command < /dev/null 2>@1} output]} {
        return "ran: [lrange [split $output \n] end-3 end]"
    }
    if {[regexp -line {block flow: .*$} $output message]} {
        return $message
    }
    return "stopped without the flow's message: [lrange [split $output \n] end-3 end]"
}

# The tap check on a case DEF, in OpenROAD
proc taps {case} {
    set command [list env KS_ROOT=$::root KS_TECH_LEF=$::tech_lef KS_DEF=[file join $::cases $case.def] \
        openroad -no_init -exit [file join $::cases block_taps.tcl]]
    set failed [catch {exec {*}$command < /dev/null 2>@1} output]
    if {![regexp -line {tap check: .*$} $output message]} {
        return "no tap check message: [lrange [split $output \n] end-3 end]"
    }
    return [list [expr {$failed ? "fails" : "passes"}] $message]
}

# block/stream.py on a case DEF, with the drawn GDS of the cells named
proc stream {case cells} {
    set out [file join $::work $case.gds]
    set command [list klayout -zz -r [file join $::root block stream.py] -rd def=[file join $::cases $case.def] \
        -rd top=$case -rd map=[file join $::pdk sky130A libs.tech klayout tech sky130A.map] -rd out=$out \
        -rd lefs=[join [list $::tech_lef {*}[lmap name {keeperslice_site inv_1 tap_1} {file join $::root lef $name.lef}]]] \
        -rd cells=[join [lmap cell $cells {file join $::root build gds $cell.gds}]]]
    set failed [catch {exec {*}$command < /dev/null 2>@1} output]
    if {![regexp -line {stream: .*$} $output message]} {
        return "no stream message: [lrange [split $output \n] end-3 end]"
    }
    return [list [expr {$failed ? "fails" : "passes"}] [string map [list $::work WORK] $message]]
}

# A copy of the page's case with one file changed: {} removes it
proc page_case {args} {
    set folder [file join $::work page]
    file delete -force $folder
    file copy $::page_case $folder
    foreach {name text} $args {
        set path [file join $folder $name]
        if {$text eq {}} {
            file delete $path
        } else {
            set handle [open $path w]
            puts -nonewline $handle $text
            close $handle
        }
    }
    return $folder
}

proc case_text {name} {
    return [ks::read_text [file join $::page_case $name] case]
}

proc page {folder out} {
    set ::env(KS_INPUTS) [join [lmap name {netlist.v final.def placed_area.rpt} {file join tests cases block_page $name}]]
    set ::env(KS_NETLIST) [file join $folder netlist.v]
    set ::env(KS_TOP) block_case
    set ::env(KS_CELLS) $::cells
    set ::env(KS_TECH_LEF) $::tech_lef
    block::page $folder $out
    return [ks::read_text $out page]
}

proc page_error {folder} {
    return [outcome {page $folder [file join $::work page.md]}]
}

# the cell list

test block-cells-make {the cell list is the Makefile's CELLS, with the tap} -body {
    if {[info exists cells_error]} {
        return $cells_error
    }
    expr {"tap_1" in $cells}
} -result 1

test block-cells-no-makefile {a missing Makefile fails the cell list} -body {
    outcome {make_cells [file join $work Makefile]}
} -match glob -result "cannot read CELLS from [file join $work Makefile]: *"

test block-cells-garbled {a Makefile that make cannot read fails the cell list} -body {
    outcome {make_cells [file join $cases block_cells_garbled.mk]}
} -match glob -result "cannot read CELLS from [file join $cases block_cells_garbled.mk]: *missing 'endif'*"

test block-cells-none {a Makefile without CELLS fails the cell list} -body {
    outcome {make_cells [file join $cases block_cells_none.mk]}
} -result "[file join $cases block_cells_none.mk] has no CELLS"

# missing inputs stop the flow before it reads anything

test block-flow-missing-lef {a missing cell LEF stops the flow with the file's name} -body {
    set lef_dir [file join $work lef]
    file delete -force $lef_dir
    file mkdir $lef_dir
    foreach name [list keeperslice_site {*}[lrange $cells 0 end-1]] {
        file copy [file join $root lef $name.lef] $lef_dir
    }
    flow_error KS_LEF_DIR $lef_dir
} -result "block flow: cell LEF [file join $work lef [lindex $cells end].lef]: no such file"

test block-flow-missing-template {a missing template stops the flow with its name} -body {
    flow_error KS_TEMPLATE [file join $work missing.tcl]
} -result "block flow: template [file join $work missing.tcl]: no such file"

test block-flow-garbled-template {a template with a site width that is not a number stops the flow} -body {
    flow_error KS_TEMPLATE [file join $cases block_template_garbled.tcl]
} -result "block flow: template [file join $cases block_template_garbled.tcl]: site_width is not numeric: 0.46um"

test block-flow-missing-site-lef {a LEF folder without the site LEF stops the flow} -body {
    set lef_dir [file join $work no_site]
    file delete -force $lef_dir
    file mkdir $lef_dir
    flow_error KS_LEF_DIR $lef_dir
} -result "block flow: site LEF [file join $work no_site keeperslice_site.lef]: no such file"

test block-flow-missing-liberty {a missing Liberty file stops the flow with its name} -body {
    flow_error KS_LIBERTY [file join $work missing.lib]
} -result "block flow: Liberty [file join $work missing.lib]: no such file"

test block-flow-missing-netlist {a missing netlist stops the flow with its name} -body {
    flow_error KS_NETLIST [file join $work missing.v]
} -result "block flow: netlist [file join $work missing.v]: no such file"

test block-flow-no-cells {a flow run without a cell list stops} -body {
    flow_error KS_CELLS ""
} -result "block flow: KS_CELLS is not set (the flow is run by make block)"

# the tap check

test block-taps-every-row {the tap check passes when every row holds a tap} -body {
    taps block_taps_every_row
} -result {passes {tap check: each of 3 rows holds a tap_1}}

test block-taps-row-without {the tap check fails on a row with no tap, and names it} -body {
    taps block_taps_row_without
} -result {fails {tap check: 1 of 3 rows hold no tap_1 (ROW_1)}}

# the stream

test block-stream-drawn {the stream holds the drawn cells, checked against their GDS} -body {
    stream block_taps_every_row {inv_1 tap_1}
} -result {passes {stream: WORK/block_taps_every_row.gds holds block_taps_every_row with the drawn inv_1, tap_1}}

test block-stream-no-gds {a placed cell without its GDS stops the stream} -body {
    stream block_taps_every_row {tap_1}
} -result {fails {stream: master inv_1 is placed in block_taps_every_row but no GDS of it is given}}

# XOR instances

test block-xor-connections {each XOR instance is found with its own pins, the mixed ones apart from the fast one} -body {
    list [block::connections [file join $cases block_xor.v] xor2_1] \
        [block::connections [file join $cases block_xor.v] xor2_1_mixed]
} -result {{f0 {A a B c Y y0}} {m1 {B b A a Y y1} m0 {A c B a Y y2}}}

test block-xor-table {the XOR table names each cell's instances and the nets on B} -body {
    lrange [block::xor_lines [file join $cases block_xor.v]] 4 end
} -result {{| cell | instances | names | nets on B |} |---|---|---|---| {| xor2_1 | 1 | f0 | c |} {| xor2_1_mixed | 2 | m0, m1 | a, b |} {}}

test block-xor-none {a netlist with no XOR gives no XOR section} -body {
    block::xor_lines [file join $cases lib_inv_port.v]
} -result {}

test block-xor-missing {a missing netlist fails} -body {
    outcome {block::xor_lines [file join $cases nokit_netlist.v]}
} -match glob -result {*no such file*}

# the figures page

test block-page-figures {the page gives the core, the areas and the wires of the case} -body {
    set text [page [page_case] [file join $work page.md]]
    set lines [split $text \n]
    list [lindex $lines 0] [lsearch -inline -glob $lines "| core area |*"] \
        [lsearch -inline -glob $lines "| cell area |*"] [lsearch -inline -glob $lines "| utilisation |*"] \
        [lsearch -inline -glob $lines "| fillers |*"] [lsearch -inline -glob $lines "| detailed-route violations |*"] \
        [lsearch -inline -glob $lines "| total |*"] [regexp {gives the same 33.78 um2 before filling} $text]
} -result {{<!-- Generated by block/report.tcl; do not edit -->} {| core area | 52.55 um2 |} {| cell area | 33.78 um2 (3 instances and 2 taps) |} {| utilisation | 64.3% |} {| fillers | 10 tap_1, 18.77 um2 |} {| detailed-route violations | 0 |} {| total | 25.30 |} 1}

test block-page-run-note {the page names its run by the make target and the digest of its inputs} -body {
    set text [page [page_case] [file join $work page.md]]
    regexp -inline {`make build/block/block.md` on inputs with SHA-256 digest `[0-9a-f]{16}`} $text
} -match regexp -result {^\{`make build/block/block\.md` on inputs with SHA-256 digest `[0-9a-f]{16}`\}$}

test block-page-repeatable {two pages from the same reports are equal byte for byte} -body {
    set folder [page_case]
    set first [page $folder [file join $work first.md]]
    set second [page $folder [file join $work second.md]]
    expr {$first eq $second}
} -result 1

test block-page-no-inputs {without KS_INPUTS the page refuses to name its run} -body {
    set folder [page_case]
    set ::env(KS_NETLIST) [file join $folder netlist.v]
    set ::env(KS_TOP) block_case
    set ::env(KS_CELLS) $cells
    unset -nocomplain ::env(KS_INPUTS)
    outcome {block::page $folder [file join $work page.md]}
} -result {KS_INPUTS is not set, so the page cannot name its inputs (build it with make)}

test block-page-violations {violations are counted from DRT's report when both reports agree} -body {
    set entry "violation type: Short\n\tsrcs: net:A net:CLK\n\tbbox = (1.0, 2.0) - (1.1, 2.1) on Layer met1\n"
    set text [page [page_case drt.rpt $entry$entry route.rpt "detailed-route violations: 2\n"] [file join $work page.md]]
    lsearch -inline -glob [split $text \n] "| detailed-route violations |*"
} -result {| detailed-route violations | 2 |}

foreach name {final.def placed_area.rpt final_area.rpt wire_length.rpt route.rpt drt.rpt} {
    test block-page-missing-[file rootname $name] "a missing $name fails the page" -body {
        page_error [page_case $name {}]
    } -match glob -result "* [file join $work page $name]: no such file"
}

test block-page-garbled-area {a garbled area in OpenROAD's report fails the page} -body {
    page_error [page_case placed_area.rpt [string map {33.78 33.7B} [case_text placed_area.rpt]]]
} -result "cell usage report [file join $work page placed_area.rpt] total area: '33.7B' is not a number"

test block-page-area-mismatch {a cell area unlike the sum of LEF SIZE areas fails the page} -body {
    page_error [page_case placed_area.rpt [string map {33.78 34.78} [case_text placed_area.rpt]]]
} -result {cell area before filling is 34.78 um2 in OpenROAD's report but 33.78 um2 by LEF SIZE}

test block-page-garbled-wire {an unreadable line in the wire table fails the page} -body {
    page_error [page_case wire_length.rpt [string map {15.18um 15.18} [case_text wire_length.rpt]]]
} -result "wire length report [file join $work page wire_length.rpt]: cannot read 'met2       15.18    60%'"

test block-page-truncated-wire {a wire table cut short fails the page} -body {
    set text [case_text wire_length.rpt]
    page_error [page_case wire_length.rpt [string range $text 0 [string first met2 $text]-1]]
} -result "wire length report [file join $work page wire_length.rpt]: no table of wire length by layer"

# the wire lengths summed again from the DEF

test block-page-wires-agree {the page says the DEF's segments agree with the report, and within what} -body {
    set text [page [page_case] [file join $work page.md]]
    lsearch -inline -glob [split $text \n] "The same lengths*"
} -result {The same lengths were also summed from the routed segments in the DEF, and they agree with report_wire_length within 0.005 um on every layer once half a wire width is taken off at each of the 2 segment ends that the DEF writes with no extension, because report_wire_length counts a wire as its drawn rectangle less one width.}

test block-page-wires-doubled {a DEF with twice the wire on one layer fails the page} -body {
    regsub -all -line {^(\s+)(?:\+ ROUTED|NEW) (met1 \( \S+ \S+ \) \( .*)$} [case_text final.def] "&\n\\1NEW \\2" doubled
    page_error [page_case final.def $doubled]
} -result {wire length on met1 is 10.12 um in report_wire_length but 20.24 um from the DEF's routed segments}

test block-page-wires-swapped {a DEF with two layers swapped fails the page} -body {
    page_error [page_case final.def [string map {"met1 (" "met2 (" "met2 (" "met1 ("} [case_text final.def]]]
} -result {wire length on met1 is 10.12 um in report_wire_length but 15.18 um from the DEF's routed segments}

test block-page-wires-not-reported {a layer routed in the DEF but missing from the report fails the page} -body {
    set text [case_text wire_length.rpt]
    regsub -line {^met2 .*\n} $text "" text
    page_error [page_case wire_length.rpt $text]
} -result {wire length on met2 is 15.18 um from the DEF's routed segments, but report_wire_length gives no met2}

test block-page-wires-not-routed {a layer in the report with no segment in the DEF fails the page} -body {
    page_error [page_case wire_length.rpt [string map {"met2       15.18um    60%\n" "met2       15.18um    60%\nmet3        1.00um     3%\n"} [case_text wire_length.rpt]]]
} -result {wire length on met3 is 1.00 um in report_wire_length, but the DEF has no routed segment on met3}

test block-page-nets-garbled {an unreadable line in the DEF's NETS section fails the page and names the line} -body {
    page_error [page_case final.def [string map {"( 7590 * )" "( 7590 )"} [case_text final.def]]]
} -result "DEF [file join $work page final.def], line 44: cannot read '+ ROUTED met1 ( 5750 5950 ) ( 7590 )'"

test block-page-nets-missing {a DEF without a NETS section fails the page} -body {
    set text [case_text final.def]
    page_error [page_case final.def [string range $text 0 [string first "NETS 5 ;" $text]-1]END\ DESIGN\n]
} -result "DEF [file join $work page final.def]: no NETS section"

test block-page-nets-forms {masks, virtual points, patches, tapers and vias add no length, and supply nets are left out} -body {
    set text "NETS 2 ;\n    - x ( u a ) ( u b ) + USE SIGNAL\n"
    append text "      + ROUTED met1 TAPER ( 0 0 ) MASK 1 ( 100 * 20 ) VIRTUAL ( 300 0 ) ( 300 50 ) via1 FS\n"
    append text "      NEW met2 STYLE 1 ( 0 0 ) MASK 2 RECT ( 0 0 10 10 ) ;\n"
    append text "    - VSS ( u g ) + USE GROUND\n      + ROUTED met1 ( 0 0 ) ( 900 * ) ;\nEND NETS\n"
    block::read_nets case.def $text
} -result {lengths {met1 150 met2 0} ends {met1 20}}

test block-page-nets-via-point {a point after a via on the same line fails, because the via changes the layer} -body {
    set text "NETS 1 ;\n    - x ( u a ) ( u b ) + USE SIGNAL\n      + ROUTED met1 ( 0 0 ) M1M2_PR ( 0 100 ) ;\nEND NETS\n"
    outcome {block::read_nets case.def $text}
} -result {DEF case.def, line 3: a point after the via M1M2_PR in '+ ROUTED met1 ( 0 0 ) M1M2_PR ( 0 100 ) ;'}

test block-page-no-tech-lef {a missing technology LEF fails the page} -body {
    set folder [page_case]
    set ::env(KS_INPUTS) [file join tests cases block_page final.def]
    set ::env(KS_NETLIST) [file join $folder netlist.v]
    set ::env(KS_TOP) block_case
    set ::env(KS_CELLS) $cells
    set ::env(KS_TECH_LEF) [file join $work missing.tlef]
    outcome {block::page $folder [file join $work page.md]}
} -result "technology LEF [file join $work missing.tlef]: no such file"

test block-page-garbled-route {a route report without a count fails the page} -body {
    page_error [page_case route.rpt "detailed-route violations: none\n"]
} -result "route report [file join $work page route.rpt]: cannot read 'detailed-route violations: none'"

test block-page-violations-disagree {a count unlike the entries of DRT's report fails the page} -body {
    page_error [page_case route.rpt "detailed-route violations: 1\n"]
} -result "route report [file join $work page route.rpt] gives 1 violations, but [file join $work page drt.rpt] lists 0"

test block-page-garbled-drt {an unreadable line in DRT's report fails the page} -body {
    page_error [page_case drt.rpt "violation type: Short\nsomething else\n" route.rpt "detailed-route violations: 1\n"]
} -result "violation report [file join $work page drt.rpt]: cannot read 'something else'"

test block-page-def-count {a DEF whose components differ from their count fails the page} -body {
    page_error [page_case final.def [string map {"COMPONENTS 15 ;" "COMPONENTS 16 ;"} [case_text final.def]]]
} -result "DEF [file join $work page final.def]: COMPONENTS declares 16 but lists 15"

test block-page-def-netlist {a DEF that lacks an instance of the netlist fails the page} -body {
    page_error [page_case final.def [string map {"- u_ao dom_ao21_1_fast" "- u_ao dom_ao21_1_mixed"} [case_text final.def]]]
} -match glob -result {DEF instances (*) differ from the netlist (*)}

file delete -force $work
finish
