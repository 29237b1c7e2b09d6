source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root study extracted run.tcl]

set setup [extracted::setup $root dom_ao21_1]

proc case_netlists {{fast extracted_dom_ao21_1_fast}} {
    return [dict create fast [extracted::read_netlist [file join $::cases $fast.spice]] \
        mixed [extracted::read_netlist [file join $::cases extracted_dom_ao21_1_mixed.spice]]]
}

proc collect_case {log {fast extracted_dom_ao21_1_fast}} {
    return [extracted::collect $::setup [file join $::cases $log] [case_netlists $fast]]
}

# Results with one arc per netlist. delays and leakages run fast schematic, fast
# extracted, mixed schematic, mixed extracted; each arc splits 40/60 at X, and each
# leakage is half of it with CLK low and 1.5 times with CLK high.
proc synthetic {delays leakages} {
    set results [dict create cell dom_ao21_1 code LLLLHH/SH corner tt_025C_1v80 load_ff 5 slew_ns 0.1 penalty_percent 20]
    foreach {kind netlist} {fast schematic fast extracted mixed schematic mixed extracted} delay $delays leakage $leakages {
        dict set results cells $kind name dom_ao21_1_$kind
        set figures [dict create arc A1_A2 delay $delay arcs [list A1_A2 [list [expr {0.4 * $delay}] [expr {0.6 * $delay}]]] \
            leakage $leakage clk_low [expr {0.5 * $leakage}] clk_high [expr {1.5 * $leakage}] junction 1.7519]
        if {$netlist eq "extracted"} {
            dict set figures junction 1.7746
            dict set figures wiring_x 1.045
            dict set figures wiring_y 0.837
        }
        dict set results cells $kind $netlist $figures
    }
    foreach netlist {schematic extracted} {
        dict set results penalty $netlist [ks::extraction_penalty \
            [dict get $results cells fast $netlist delay] [dict get $results cells mixed $netlist delay]]
    }
    return $results
}

# The text after the table, or nothing
proc notes {results cell} {
    set lines [ks::extraction_section $results $cell]
    set last [lindex [lsearch -all -glob $lines {|*}] end]
    return [string trim [join [lrange $lines [expr {$last + 1}] end] \n]]
}

proc rows {results cell} {
    return [lsearch -all -inline -glob [ks::extraction_section $results $cell] {| [sed]*}]
}

# reader

test extracted-read-run {the run's log gives both cells at both levels, the penalties and the wiring} -body {
    set results [collect_case extracted_run.txt]
    set figures {}
    foreach kind {fast mixed} {
        foreach netlist {schematic extracted} {
            set entry [dict get $results cells $kind $netlist]
            lappend figures "$kind $netlist [dict get $entry arc] [format %.1f [dict get $entry delay]] [format %.3g [dict get $entry leakage]] [format %.3g [dict get $entry clk_low]] [format %.3g [dict get $entry clk_high]]"
        }
        lappend figures "$kind wiring [format %.3f [dict get $results cells $kind extracted wiring_x]] [format %.3f [dict get $results cells $kind extracted wiring_y]]"
    }
    lappend figures "penalty [format %.1f [dict get $results penalty schematic]] [format %.1f [dict get $results penalty extracted]] [dict get $results code]"
    join $figures \n
} -result {fast schematic A1_A2 99.1 380 548 212
fast extracted A1_A2 114.0 380 548 212
fast wiring 1.045 0.837
mixed schematic A1_A2 115.6 7.12 5.62 8.62
mixed extracted A1_A2 133.2 7.12 5.62 8.62
mixed wiring 1.045 0.837
penalty 16.6 16.9 LLLLHH/SH}

test extracted-read-garbled {a leakage figure that is not a number fails} -body {
    outcome {collect_case extracted_garbled.txt}
} -result {ngspice output: dynamic-part leakage in state hlh is '4.53839E-1Z', not a number}

test extracted-read-missing {a log without one arc record fails} -body {
    outcome {collect_case extracted_missing.txt}
} -match glob -result {ngspice output: variant 3 has arcs A1_A2, A2_A1, B1, B1_A1, CLK_A1_A2, *, not *B1_A1, B1_A2, CLK_A1_A2*}

test extracted-read-no-crossing {an arc with a missing delay fails instead of counting as none} -body {
    outcome {collect_case extracted_no_crossing.txt}
} -result {ngspice output: arc A1_A2 of variant 2 never switches}

test extracted-read-truncated {a log cut before its end fails} -body {
    outcome {collect_case extracted_truncated.txt}
} -match glob -result {ngspice output *extracted_truncated.txt: the run did not finish*}

test extracted-read-no-log {a missing log fails} -body {
    outcome {collect_case extracted_none.txt}
} -match glob -result {ngspice output *extracted_none.txt: no such file}

test extracted-wiring-garbled {a wiring capacitance with a unit fails} -body {
    outcome {collect_case extracted_run.txt extracted_wiring_garbled}
} -result {extracted netlist dom_ao21_1_fast: Cw3 is '1.5726e-16f', not a capacitance in F}

# In an RC netlist a net is split into NET__PIECE nodes. Every piece of x counts, and
# xa, a net whose name only begins with x, does not.
test extracted-wiring-rc {the wiring of a net sums the capacitance on all its RC pieces} -body {
    set netlist [extracted::read_netlist [file join $cases extracted_rc_nodes.spice]]
    list [format %.3f [extracted::wiring $netlist x]] [format %.3f [extracted::wiring $netlist Y]] \
        [format %.3f [extracted::junction_area $netlist]]
} -result {0.600 0.400 0.650}

test extracted-wiring-none {a net without wiring capacitance fails instead of giving zero} -body {
    outcome {extracted::wiring [dict get [case_netlists] fast] nx}
} -result {extracted netlist dom_ao21_1_fast: no wiring capacitance on nx}

test extracted-results-garbled {a results file with a garbled delay fails} -body {
    outcome {ks::read_extraction [file join $cases extracted_results_garbled.tcl]}
} -result {extraction results: fast extracted delay is '113.9s', not a number}

test extracted-results-missing {results without the wiring on Y fail} -body {
    set results [synthetic {100 110 116 128} {380 380 7 7}]
    dict unset results cells mixed extracted wiring_y
    outcome {ks::extraction_section $results dom_ao21_1_mixed}
} -result {extraction results: mixed extracted: no wiring_y}

test extracted-results-penalty {a stored penalty that the delays do not give fails} -body {
    set results [synthetic {100 110 116 128} {380 380 7 7}]
    dict set results penalty extracted 17.0
    outcome {ks::check_extraction $results}
} -result {extraction results: extracted penalty 17.0 is not the delays' 16.364}

# worst arc, in both orders

proc two_arc_records {a b} {
    set leak {}
    foreach phase {0 1} {
        lappend leak [list $phase lll 0 1e-12 2e-12]
    }
    return [dict create arc [list [list A1_A2 0 40e-12 $a] [list B1 0 30e-12 $b]] leak $leak]
}

test extracted-worst-arc-second {the slower arc is the worst when it comes second} -body {
    set figures [extracted::figures [two_arc_records 50e-12 70e-12] 0 1.8]
    list [dict get $figures arc] [format %.1f [dict get $figures delay]]
} -result {B1 100.0}

test extracted-worst-arc-first {the slower arc is the worst when it comes first} -body {
    set figures [extracted::figures [two_arc_records 70e-12 50e-12] 0 1.8]
    list [dict get $figures arc] [format %.1f [dict get $figures delay]]
} -result {A1_A2 110.0}

# the 10% rule

test extracted-rule-slower {extracted 9.99% slower is not over the limit, 10.01% is} -body {
    list [ks::extraction_large [ks::extraction_difference 100 109.99]] [ks::extraction_large [ks::extraction_difference 100 110.01]]
} -result {0 1}

test extracted-rule-faster {extracted 9.99% faster is not over the limit, 10.01% is} -body {
    list [ks::extraction_large [ks::extraction_difference 100 90.01]] [ks::extraction_large [ks::extraction_difference 100 89.99]]
} -result {0 1}

test extracted-rule-exact {a difference of exactly 10% is not over it} -body {
    ks::extraction_large [ks::extraction_difference 100 110]
} -result 0

test extracted-rule-garbled {a difference of a garbled figure fails} -body {
    list [outcome {ks::extraction_difference 100 1l0}] [outcome {ks::extraction_difference 0 110}] [outcome {ks::extraction_large {}}]
} -result {{extracted figure is '1l0', not a number} {schematic-level figure is 0, not above zero} {difference is missing}}

# penalty

test extracted-penalty-slower {the mixed cell slower than the fast one} -body {
    format %.3f [ks::extraction_penalty 100 116]
} -result 16.000

test extracted-penalty-faster {the mixed cell faster than the fast one, the same two delays swapped} -body {
    format %.3f [ks::extraction_penalty 116 100]
} -result -13.793

test extracted-penalty-missing {a missing delay fails} -body {
    outcome {ks::extraction_penalty {} 116}
} -result {delay of the fast cell is missing}

# section

test extracted-section-small {differences under 10% get no sentence} -body {
    set results [synthetic {100 109.99 116 127.6} {380 417.9 7.12 6.42}]
    concat [rows $results dom_ao21_1_fast] [list [notes $results dom_ao21_1_fast]]
} -result {{| schematic | A1_A2 | 100.0 | 380 |} {| extracted | A1_A2 | 110.0 | 418 |} {| difference |  | +10.0% | +10.0% |} {}}

test extracted-section-small-faster {a cell 9.99% faster and 9.97% less leaky gets no sentence} -body {
    set results [synthetic {100 90.01 116 104} {380 342.1 7.12 7.12}]
    list [lindex [rows $results dom_ao21_1_fast] 2] [notes $results dom_ao21_1_fast]
} -result {{| difference |  | -10.0% | -10.0% |} {}}

test extracted-section-slower {a cell over 10% slower gets the wiring as its cause} -body {
    notes [synthetic {100 110.01 116 128} {380 380 7.12 7.12}] dom_ao21_1_fast
} -result {The extracted cell is 10.0% slower because its netlist adds the wires' resistance and 1.04 fF of wiring capacitance on X and 0.84 fF on Y (next to the 5 fF load), and on A1_A2 X falls 4.0 ps later and Y follows X 6.0 ps later.}

test extracted-section-faster {a cell over 10% faster gets its stages and its source and drain area} -body {
    notes [synthetic {100 89.99 116 104} {380 380 7.12 7.12}] dom_ao21_1_fast
} -result {The extracted cell is 10.0% faster, on A1_A2 X falls 4.0 ps sooner and Y follows X 6.0 ps sooner, and its devices have 1.775 um2 of source and drain area off the supply rails against 1.752 um2 at schematic level.}

test extracted-section-leakier {a leakage over 10% higher names the clock phase that moved more} -body {
    notes [synthetic {100 105 116 122} {380 418.1 7.12 7.12}] dom_ao21_1_fast
} -result {The extracted cell leaks 10.0% more, most of it with CLK high (627 pW against 570 pW), and its devices have 1.775 um2 of source and drain area off the supply rails against 1.752 um2 at schematic level.}

test extracted-section-less-leaky {a leakage over 10% lower, with CLK low moving more} -body {
    set results [synthetic {100 105 116 122} {380 341.9 7.12 7.12}]
    dict set results cells fast extracted clk_low 130.0
    dict set results cells fast extracted clk_high 569.9
    notes $results dom_ao21_1_fast
} -result {The extracted cell leaks 10.0% less, most of it with CLK low (130 pW against 190 pW), and its devices have 1.775 um2 of source and drain area off the supply rails against 1.752 um2 at schematic level.}

test extracted-section-mixed {the mixed cell's table carries the penalty at both levels} -body {
    set results [synthetic {100 110 116 132} {380 380 7.12 7.12}]
    concat [rows $results dom_ao21_1_mixed] [list [notes $results dom_ao21_1_mixed]]
} -result {{| schematic | A1_A2 | 116.0 | 7.12 | +16.0% |} {| extracted | A1_A2 | 132.0 | 7.12 | +20.0% |} {| difference |  | +13.8% | 0.0% |  |} {Against dom_ao21_1_fast the penalty on the worst arc is +16.0% at schematic level and +20.0% after extraction, both within the assigner's 20%. The extracted cell is 13.8% slower because its netlist adds the wires' resistance and 1.04 fF of wiring capacitance on X and 0.84 fF on Y (next to the 5 fF load), and on A1_A2 X falls 6.4 ps later and Y follows X 9.6 ps later.}}

test extracted-section-past-penalty {extraction that takes the mixed cell past the penalty says so} -body {
    string range [notes [synthetic {100 105 116 127} {380 380 7.12 7.12}] dom_ao21_1_mixed] 0 140
} -result {Against dom_ao21_1_fast the penalty on the worst arc is +16.0% at schematic level and +21.0% after extraction, so extraction takes it past th}

test extracted-section-conditions {the section names the corner, load and slews} -body {
    lindex [ks::extraction_section [synthetic {100 105 116 122} {380 380 7.12 7.12}] dom_ao21_1_mixed] 2
} -match glob -result {*scores (its variant LLLLHH/SH)*Delays are at tt_025C_1v80 with a 5 fF load and 0.1 ns input slews. Leakage is the mean over every input state with CLK low and with CLK high, at tt_025C_1v80.*}

test extracted-section-other-cell {results of another cell fail} -body {
    outcome {ks::extraction_section [synthetic {100 105 116 122} {380 380 7.12 7.12}] dom_or2_1_mixed}
} -result {the extraction results are for dom_ao21_1, not dom_or2_1}

# deck

set bench ".subckt cell_2 A1 A2 B1 CLK Y VGND VPWR_D VPWR_I\nXMPO Y X VPWR_I VPWR_I sky130_fd_pr__pfet_01v8 w=1.26 l=0.15\n.ends cell_2\nxv2 a1 a2 b1 clk y2 0 vd2 vi2 cell_2"

test extracted-swap {the extracted cell takes the bench's subckt, its VPWR on VPWR_D} -body {
    set deck [extracted::swap_subckt $bench cell_2 [dict get [case_netlists] fast] [dict get $setup cells fast]]
    set lines [split $deck \n]
    list [lindex $lines 1] [llength [lsearch -all -regexp $lines {^Cw}]] [lsearch -all -regexp $lines {^XMPO}] [lrange $lines end-1 end]
} -result {{.subckt cell_2 A1 A2 B1 CLK Y VGND VPWR VPWR_I} 6 {} {{.ends cell_2} {xv2 a1 a2 b1 clk y2 0 vd2 vi2 cell_2}}}

test extracted-swap-ports {an extracted cell with other ports fails} -body {
    set netlist [dict get [case_netlists] fast]
    dict set netlist ports {A1 A2 B1 CLK Z VGND VPWR}
    outcome {extracted::swap_subckt $bench cell_2 $netlist [dict get $setup cells fast]}
} -result {extracted netlist dom_ao21_1_fast: ports A1 A2 B1 CLK Z VGND VPWR are not the bench's A1 A2 B1 CLK Y VGND and VPWR}

test extracted-swap-no-slot {a deck without the slot's subckt fails} -body {
    outcome {extracted::swap_subckt $bench cell_3 [dict get [case_netlists] fast] [dict get $setup cells fast]}
} -result {deck: no single subckt cell_3 to replace}

test extracted-mixed-cell {the mixed cell is the fast table under the mixed table's Vth choices} -body {
    set models {}
    dict for {device info} [dict get $setup cells mixed devices] {
        if {[dict get $info device] ne [dict get $setup cells fast devices $device device]} {
            lappend models $device [dict get $info device]
        }
    }
    list [dict get $setup code] $models
} -result {LLLLHH/SH {MPO sky130_fd_pr__pfet_01v8_hvt}}

# The study's extracted figures against the characteriser's Liberty, two separate
# simulations of the same extracted netlists at tt_025C_1v80

source [file join $root char libread.tcl]

# A delay table read between its points, slew first
proc bilinear {group slew load} {
    lassign [ks::lib_values $group] slews loads values
    set count [llength $loads]
    for {set i 0} {$i < [llength $slews] - 2 && $slew > [lindex $slews $i+1]} {incr i} {}
    for {set j 0} {$j < $count - 2 && $load > [lindex $loads $j+1]} {incr j} {}
    set along_slew [expr {($slew - [lindex $slews $i]) / ([lindex $slews $i+1] - [lindex $slews $i])}]
    set along_load [expr {($load - [lindex $loads $j]) / ([lindex $loads $j+1] - [lindex $loads $j])}]
    set total 0.0
    foreach di {0 1} ws [list [expr {1 - $along_slew}] $along_slew] {
        foreach dj {0 1} wl [list [expr {1 - $along_load}] $along_load] {
            set total [expr {$total + $ws * $wl * [lindex $values [expr {($i + $di) * $count + $j + $dj}]]}]
        }
    }
    return $total
}

proc liberty_rise {library cell from slew load} {
    foreach pin [ks::children [ks::lib_cell_group $library $cell] pin] {
        foreach timing [ks::children $pin timing] {
            if {[ks::attribute $timing related_pin] eq $from} {
                return [bilinear [lindex [ks::children $timing cell_rise] 0] $slew $load]
            }
        }
    }
    error "Liberty: no arc from $from in $cell"
}

test extracted-beside-liberty {the worst arc and mean leakage of both extracted cells agree with the Liberty file within 3% and 5%} -body {
    set library [ks::parse_liberty [file join $root build lib keeperslice__tt_025C_1v80.lib]]
    set results [ks::read_extraction [file join $root build study extracted dom_ao21_1 results.tcl]]
    set found {}
    foreach kind {fast mixed} {
        set figures [dict get $results cells $kind extracted]
        set from [lindex [split [dict get $figures arc] _] 0]
        set cell dom_ao21_1_$kind
        set liberty_ps [expr {1e3 * [liberty_rise $library $cell $from \
            [dict get $results slew_ns] [expr {[dict get $results load_ff] * 1e-3}]]}]
        set liberty_pw [expr {1e3 * [ks::attribute [ks::lib_cell_group $library $cell] cell_leakage_power]}]
        lappend found [expr {abs($liberty_ps / [dict get $figures delay] - 1) < 0.03}] \
            [expr {abs($liberty_pw / [dict get $figures leakage] - 1) < 0.05}]
    }
    set found
} -result {1 1 1 1}

finish
