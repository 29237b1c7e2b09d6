source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root study sizing run.tcl]

set setup [study::setup $root]
set work [makeDirectory sizing_work]

proc add_record {name tag kind record} {
    upvar 1 $name records
    dict set records $tag $kind [concat [dict get $records $tag $kind] [list $record]]
}

# Records of every variant of one cell, as ks::read_run_logs gives them, with the
# same figures for every variant
proc fake_records {table} {
    set count [llength [study::variants $table]]
    set records [dict create]
    foreach {tag kinds} {score {arc share} slow {precharge evaluate share} hot {hold share}} {
        foreach kind $kinds {
            dict set records $tag $kind {}
        }
    }
    for {set index 0} {$index < $count} {incr index} {
        set offset 0
        foreach arc [ks::evaluate_arcs $table 0.4] {
            add_record records score arc [list [dict get $arc name] $index [expr {30e-12 + $offset * 1e-12}] 50e-12]
            incr offset
        }
        add_record records slow precharge [list $index 400e-12]
        foreach temp {-40 100} base {90e-12 120e-12} {
            set offset 0
            foreach route [ks::pulldown_paths $table] {
                foreach late $route {
                    add_record records slow evaluate [list $temp [join $route +] $late $index [expr {$base + $offset * 1e-12}]]
                    incr offset
                }
            }
        }
        add_record records hot hold [list ll $index 1.94998]
        if {[dict exists $table charge_share]} {
            add_record records score share [list $index 1.755]
            add_record records slow share [list $index 1.536]
            add_record records hot share [list $index 1.92075]
        }
    }
    foreach tag {score slow hot} {
        if {[dict get $records $tag share] eq ""} {
            dict unset records $tag share
        }
    }
    return $records
}

proc fake_data {} {
    set data [dict create setup $::setup cells $study::cells]
    foreach cell $study::cells {
        set table [study::read_cell $::setup $cell]
        dict set data tables $cell $table
        dict set data rows $cell [study::rows $::setup $table [fake_records $table]]
    }
    return $data
}

# Set figures of one row: key-path value pairs
proc tweak {data cell overrides args} {
    set rows [dict get $data rows $cell]
    set index [lsearch -exact [lmap row $rows {dict get $row overrides}] $overrides]
    if {$index < 0} {
        error "no row $overrides in $cell"
    }
    set row [lindex $rows $index]
    foreach {key value} $args {
        dict set row {*}$key $value
    }
    lset rows $index $row
    dict set data rows $cell $rows
    return $data
}

# Shift figures of one row from the chosen row's: key-path delta pairs
proc shift {data cell overrides args} {
    set chosen [study::row [dict get $data rows $cell] {}]
    set pairs {}
    foreach {key delta} $args {
        lappend pairs $key [expr {[dict get $chosen {*}$key] + $delta}]
    }
    return [tweak $data $cell $overrides {*}$pairs]
}

# The sentence of a text that begins with the words given
proc sentence {text start} {
    set first [string first $start $text]
    if {$first < 0} {
        error "no sentence begins with '$start'"
    }
    set text [string range $text $first end]
    if {[regexp -indices {\.( [A-Z]|$)} $text end]} {
        set text [string range $text 0 [lindex $end 0]]
    }
    return $text
}

proc place_logs {folder files} {
    file delete -force $folder
    foreach tag {score slow hot} name $files {
        file mkdir [file join $folder $tag]
        file copy [file join $::cases $name] [file join $folder $tag ngspice.txt]
    }
}

# words and numbers

test span-orders {a range reads from the least to the greatest value in either order} -body {
    list [study::span {3.9 3.6 3.7} 1 ps] [study::span {3.6 3.7 3.9} 1 ps]
} -result {{3.6 to 3.9 ps} {3.6 to 3.9 ps}}

test span-one-figure {a range whose ends print alike is one figure} -body {
    study::span {6.04 5.96} 0 ps
} -result {6 ps}

test span-percent {a range in percent puts the sign on both ends} -body {
    list [study::span {3.1 2.8} 1 %] [study::span {2.8 3.1} 1 %]
} -result {{2.8% to 3.1%} {2.8% to 3.1%}}

test span-empty {a range of nothing is an error} -body {
    outcome {study::span {} 1 ps}
} -result {no values to give a range of}

test moved-grows {changes that all grow take the first phrase} -body {
    list [study::moved {13.1 25.4 22.3} 1 ps {adds %s to the arc} {takes %s off the arc}] \
        [study::moved {25.4 22.3 13.1} 1 ps {adds %s to the arc} {takes %s off the arc}]
} -result {{adds 13.1 to 25.4 ps to the arc} {adds 13.1 to 25.4 ps to the arc}}

test moved-shrinks {changes that all shrink take the second phrase, by their size} -body {
    list [study::moved {-104.2 -128.8} 0 ps {adds %s} {cuts it by %s}] [study::moved {-128.8 -104.2} 0 ps {adds %s} {cuts it by %s}]
} -result {{cuts it by 104 to 129 ps} {cuts it by 104 to 129 ps}}

test moved-both-ways {changes of both signs give the largest each way, in either order} -body {
    list [study::moved {-4.7 0.1 -2.0} 1 ps {grows by %s} {shrinks by %s}] \
        [study::moved {0.1 -2.0 -4.7} 1 ps {grows by %s} {shrinks by %s}]
} -result {{grows by up to 0.1 ps or shrinks by up to 4.7 ps} {grows by up to 0.1 ps or shrinks by up to 4.7 ps}}

test moved-below-print {changes that print as zero are said to be below half a digit} -body {
    study::moved {0.01 0.04} 1 ps {grows by %s} {shrinks by %s}
} -result {grows by less than 0.05 ps}

test moved-nothing {no change to describe is an error} -body {
    outcome {study::moved {} 1 ps {grows by %s} {shrinks by %s}}
} -result {no changes to describe}

test moved-per-cell-same {cells that all move one way name the direction once} -body {
    study::moved_per_cell {{dom_and2_1_fast 3.8} {dom_or2_1_fast 5.9} {dom_ao21_1_fast 5.5}} 1 ps {cuts it by %s} {slows it by %s}
} -result {cuts it by 3.8 ps in dom_and2, 5.9 ps in dom_or2 and 5.5 ps in dom_ao21}

test moved-per-cell-mixed {cells that move both ways each take their own direction} -body {
    list [study::moved_per_cell {{dom_and2_1_fast -4.7} {dom_or2_1_fast 0.1}} 1 ps {grows by %s} {shrinks by %s}] \
        [study::moved_per_cell {{dom_and2_1_fast 0.1} {dom_or2_1_fast -4.7}} 1 ps {grows by %s} {shrinks by %s}]
} -result {{shrinks by 4.7 ps in dom_and2 and grows by 0.1 ps in dom_or2} {grows by 0.1 ps in dom_and2 and shrinks by 4.7 ps in dom_or2}}

test per-cell-values {figures per cell keep the cell order} -body {
    study::per_cell {{dom_and2_1_fast 283.95} {dom_or2_1_fast 291.36} {dom_ao21_1_fast 322.48}} 0 ps
} -result {284 ps in dom_and2, 291 ps in dom_or2 and 322 ps in dom_ao21}

# picking the slowest and the weakest

test slowest-arc-orders {the slowest arc is found first or last, with its part up to X} -body {
    list [study::slowest_arc {B_A {43.0 53.4} A_B {40.0 50.0} CLK_A_B {35.0 48.0}}] \
        [study::slowest_arc {CLK_A_B {35.0 48.0} A_B {40.0 50.0} B_A {43.0 53.4}}]
} -result {{B_A 96.4 43.0} {B_A 96.4 43.0}}

test slowest-arc-none {an arc that never switches is an error, not a fast arc} -body {
    outcome {study::slowest_arc {B_A {43.0 53.4} A_B {none 50.0}}}
} -result {arc A_B never switches}

test slowest-arc-empty {no arc at all is an error} -body {
    outcome {study::slowest_arc {}}
} -result {no evaluate arc}

test ties-print {arcs that print alike at 0.1 ps tie, and one 0.2 ps faster does not} -body {
    list [study::ties {A {33.56 48.58} B {33.55 48.58} CLK_B {33.09 48.84}} A] \
        [study::ties {A {33.56 48.58} B {33.55 48.40}} A]
} -result {B {}}

test evaluate-at-orders {the slowest case at one temperature, in either order} -body {
    set evaluate_cases {{-40 A+B B 90.8} {100 A+B B 119.3} {100 A+B A 112.0} {-40 A+B A 88.0}}
    list [study::evaluate_at $evaluate_cases 100] [study::evaluate_at [lreverse $evaluate_cases] 100] [study::evaluate_at $evaluate_cases -40]
} -result {119.3 119.3 90.8}

test evaluate-at-missing {a temperature with no case is an error} -body {
    outcome {study::evaluate_at {{-40 A+B B 90.8}} 100}
} -result {no evaluate case at 100 C}

test weakest-case-orders {the weakest path and its late input, in either order} -body {
    set evaluate_cases {{100 A1+A2 A1 124.2} {100 B1 B1 87.5} {100 A1+A2 A2 118.5} {-40 A1+A2 A1 130.0}}
    list [study::weakest_case $evaluate_cases 100] [study::weakest_case [lreverse $evaluate_cases] 100]
} -result {{A1+A2 A1 124.2} {A1+A2 A1 124.2}}

test margin-temp-agree {the temperature that is slowest in every row} -body {
    study::margin_temp [list {evaluate {-40 90.0 100 120.0}} {evaluate {-40 95.0 100 110.0}}]
} -result 100

test margin-temp-differ {rows slowest at different temperatures give none, in either order} -body {
    set rows [list {evaluate {-40 90.0 100 120.0}} {evaluate {-40 115.0 100 110.0}}]
    list [study::margin_temp $rows] [study::margin_temp [lreverse $rows]]
} -result {{} {}}

test stack-order {a stack reads from X down, whatever the table's device order} -body {
    set and2 [study::read_cell $setup dom_and2_1_fast]
    set ao21 [study::read_cell $setup dom_ao21_1_fast]
    list [study::stack $and2 A+B] [study::stack $ao21 A1+A2] [study::stack $ao21 B1]
} -result {{MA MB} {MA2 MA1} MB1}

test read-cell-unknown {a cell outside the study is refused} -body {
    outcome {study::read_cell $setup nokit_and2_1_fast}
} -result {nokit_and2_1_fast is not one of the study's cells (dom_and2_1_fast, dom_or2_1_fast, dom_ao21_1_fast)}

test sweep-widest {the widest nfet and pfet of the sweep, from every cell} -body {
    study::widest [fake_data]
} -result {nfet 1.05 pfet 1.47}

# limits

proc chosen_row {} {
    return [study::row [dict get [fake_data] rows dom_ao21_1_fast] {}]
}

test limits-inside {a row at every limit breaks none} -body {
    set row [chosen_row]
    dict set row hold 95.0
    dict set row evaluate 100 500.0
    dict set row precharge_arc 1000.0
    dict set row droop ss_100C_1v60 10.0
    study::failures [fake_data] $row
} -result {}

test limits-hold {keeper hold just under 95% breaks keeper_hold} -body {
    set row [chosen_row]
    dict set row hold 94.999
    study::failures [fake_data] $row
} -result {{keeper_hold (94.999% against at least 95%)}}

test limits-evaluate {evaluate just past 500 ps breaks evaluate at that temperature} -body {
    set row [chosen_row]
    dict set row evaluate -40 500.04
    study::failures [fake_data] $row
} -result {{evaluate at -40 C (500.0 ps against at most 500 ps)}}

test limits-precharge {a precharge arc just past 1 ns breaks the precharge bound} -body {
    set row [chosen_row]
    dict set row precharge_arc 1000.04
    study::failures [fake_data] $row
} -result {{the precharge bound (1000.0 ps against at most 1000 ps)}}

test limits-droop {droop just past 10% breaks charge_share at that corner} -body {
    set row [chosen_row]
    dict set row droop ff_100C_1v95 10.04
    study::failures [fake_data] $row
} -result {{charge_share at ff_100C_1v95 (10.0% against at most 10%)}}

test verdict-pass {every cell inside every limit} -body {
    study::verdict [fake_data]
} -result {With these widths every cell meets the specification's keeper_hold and evaluate limits and the precharge bound, and dom_ao21 meets charge_share.}

test verdict-fail {a cell past a limit is named with its figure} -body {
    study::verdict [tweak [fake_data] dom_or2_1_fast {} {evaluate 100} 512.0]
} -result {With these widths dom_or2 breaks evaluate at 100 C (512.0 ps against at most 500 ps).}

# sentences from rows

test keeper-hold-apart {hold figures closer than ngspice's tolerance cannot tell the keepers apart} -body {
    set data [tweak [fake_data] dom_or2_1_fast {keeper 0.84} hold 99.99795]
    set data [tweak $data dom_and2_1_fast {keeper_gate CLK} hold 11.519]
    study::keeper_hold_text $data
} -result {The keeper is 0.42/0.15, the smallest W that the template allows. With it the lowest X over every held-high state of the three cells, after 100 us at ff_100C_1v95, is 99.999% of VDD. Over every candidate variant it lies between 99.998% and 99.999% of VDD, 0.020 mV apart at 1.95 V. That is below ngspice's relative tolerance of 0.1% (1.95 mV here), so a wider keeper adds nothing that the hold bench can see. With the keeper's gate on CLK, so that it is off while evaluating, X falls to between 11.5% and 100.0% of VDD, which still meets the 95% limit, so at this corner leakage alone does not need the keeper.}

test keeper-hold-seen {hold figures further apart than the tolerance are not called alike, in either cell} -body {
    set texts {}
    foreach cell {dom_and2_1_fast dom_ao21_1_fast} {
        set data [fake_data]
        foreach other $study::cells {
            set data [tweak $data $other {keeper_gate CLK} hold 2.5]
        }
        set data [tweak $data $cell {keeper 0.63} hold 99.8]
        set text [study::keeper_hold_text $data]
        lappend texts [sentence $text "Over every"] [sentence $text "That is"]
    }
    set texts
} -result [lrepeat 2 {Over every candidate variant it lies between 99.800% and 99.999% of VDD, 3.880 mV apart at 1.95 V.} {That is more than ngspice's relative tolerance of 0.1% (1.95 mV here), and the table below gives each keeper's figure.}]

test keeper-hold-reference {the keeper-off reference under the limit shows that the keeper holds X} -body {
    set data [fake_data]
    foreach cell $study::cells hold {11.519 2.587 2.545} {
        set data [tweak $data $cell {keeper_gate CLK} hold $hold]
    }
    sentence [study::keeper_hold_text $data] "With the keeper's gate"
} -result {With the keeper's gate on CLK, so that it is off while evaluating, X falls to between 2.5% and 11.5% of VDD, under the 95% limit, so leakage at this corner is real and the keeper is what stops it.}

test footer-orders {widening the footer cuts each cell's arc by its own figure, in either order} -body {
    set texts {}
    foreach cuts {{3.8 5.9 5.5} {5.9 3.8 5.5}} {
        set data [fake_data]
        foreach cell $study::cells cut $cuts path {9.0 6.9 9.4} precharge {-5.5 -5.9 -5.5} {
            set data [shift $data $cell {footer 0.84} arc $cut {evaluate 100} $path precharge_arc $precharge]
        }
        lappend texts [study::footer_text $data]
    }
    set texts
} -result {{The footer carries the current of every path, and its gate loads only CLK, so it is the cheapest place to buy evaluate speed. Going from 0.84 to 1.05 um cuts the slowest evaluate arc at tt by 3.8 ps in dom_and2, 5.9 ps in dom_or2 and 5.5 ps in dom_ao21, cuts the weakest path at ss and 100 C by 6.9 to 9.4 ps and adds 5.5 to 5.9 ps to the precharge arc. A footer of 1.26 um would bring its poly end cap into the poly keep-out at the bottom edge.} {The footer carries the current of every path, and its gate loads only CLK, so it is the cheapest place to buy evaluate speed. Going from 0.84 to 1.05 um cuts the slowest evaluate arc at tt by 5.9 ps in dom_and2, 3.8 ps in dom_or2 and 5.5 ps in dom_ao21, cuts the weakest path at ss and 100 C by 6.9 to 9.4 ps and adds 5.5 to 5.9 ps to the precharge arc. A footer of 1.26 um would bring its poly end cap into the poly keep-out at the bottom edge.}}

test footer-slower {a narrower footer that is faster is said to slow the arc, not to cut it} -body {
    set data [fake_data]
    foreach cell $study::cells arc {-1.2 -0.8 -1.0} {
        set data [shift $data $cell {footer 0.84} arc $arc]
    }
    sentence [study::footer_text $data] "Going from"
} -result {Going from 0.84 to 1.05 um slows the slowest evaluate arc at tt by 1.2 ps in dom_and2, 0.8 ps in dom_or2 and 1.0 ps in dom_ao21, cuts the weakest path at ss and 100 C by less than 0.05 ps and takes less than 0.05 ps off the precharge arc.}

test out-n-orders {the output nfet sentence takes the range of the cells in either order} -body {
    set texts {}
    foreach arcs {{3.9 3.6 3.9} {3.6 3.9 3.6}} {
        set data [tweak [fake_data] dom_ao21_1_fast {} precharge_arc 451.3]
        foreach cell $study::cells arc $arcs precharge {-22.2 -23.0 -23.9} {
            set data [shift $data $cell {out_n 0.63} arc $arc precharge_arc $precharge]
        }
        lappend texts [study::out_n_text $data]
    }
    set texts
} -result {{Y rises through the output pfet on every evaluate arc, so the pfet is the wide device. The nfet only pulls Y down during precharge, and we keep it at 0.42 um. At 0.63 um it would cut the precharge arc by 22 to 24 ps and add 3.6 to 3.9 ps to the evaluate arc through the extra gate load on X. The precharge arc of the chosen widths already meets its 1 ns bound by at least 549 ps.} {Y rises through the output pfet on every evaluate arc, so the pfet is the wide device. The nfet only pulls Y down during precharge, and we keep it at 0.42 um. At 0.63 um it would cut the precharge arc by 22 to 24 ps and add 3.6 to 3.9 ps to the evaluate arc through the extra gate load on X. The precharge arc of the chosen widths already meets its 1 ns bound by at least 549 ps.}}

test keeper-evaluate-orders {the weakest cell and the keeper's cost come out alike whichever cell is slowest} -body {
    set texts {}
    foreach chosen {{119.3 97.5 124.2} {124.2 97.5 119.3}} {
        set data [fake_data]
        foreach cell $study::cells value $chosen steps {{22.3 25.0} {13.1 15.0} {22.5 25.4}} {
            set data [tweak $data $cell {} {evaluate 100} $value]
            set data [tweak $data $cell {keeper 0.63} {evaluate 100} [expr {$value + [lindex $steps 0]}]]
            set data [tweak $data $cell {keeper 0.84} {evaluate 100} [expr {$value + [lindex $steps 0] + [lindex $steps 1]}]]
        }
        set text [study::keeper_evaluate_text $data]
        lappend texts [sentence $text "The weakest path of"] [sentence $text "Each further"]
    }
    set texts
} -result {{The weakest path of the chosen widths, in dom_ao21, reaches 10% of VDD within 124 ps at ss_100C_1v60, 25% of the 500 ps limit.} {Each further 0.21 um of keeper adds 13.1 to 25.4 ps to that figure.} {The weakest path of the chosen widths, in dom_and2, reaches 10% of VDD within 124 ps at ss_100C_1v60, 25% of the 500 ps limit.} {Each further 0.21 um of keeper adds 13.1 to 25.4 ps to that figure.}}

test keeper-evaluate-past {a weakest path past the limit is said to be past it} -body {
    sentence [study::keeper_evaluate_text [tweak [fake_data] dom_or2_1_fast {} {evaluate 100} 512.0]] "The weakest path of"
} -result {The weakest path of the chosen widths, in dom_or2, reaches 10% of VDD within 512 ps at ss_100C_1v60, past the 500 ps limit.}

test keeper-evaluate-temperature {the slower temperature is said for every variant only where every variant agrees} -body {
    set data [tweak [fake_data] dom_or2_1_fast {footer 0.63} {evaluate -40} 130.0]
    set texts [list [sentence [study::keeper_evaluate_text $data] "At 1.60 V"]]
    set data [tweak $data dom_and2_1_fast {} {evaluate -40} 130.0]
    lappend texts [sentence [study::keeper_evaluate_text $data] "At 1.60 V"]
} -result {{At 1.60 V the chosen widths evaluate most slowly at 100 C in every cell, though not every variant does.} {At 1.60 V the slower temperature differs between the cells, so the tables give both.}}

test keeper-evaluate-paths {the weakest path names its stack and late input, whatever the case order} -body {
    set or2 {{-40 A A 71.09} {-40 B B 71.09} {100 A A 87.479} {100 B B 87.488}}
    set ao21 {{-40 A1+A2 A1 94.3} {-40 A1+A2 A2 90.3} {-40 B1 B1 71.1} {100 A1+A2 A1 124.2} {100 A1+A2 A2 118.5} {100 B1 B1 87.5}}
    set texts {}
    foreach order {forward reverse} {
        set data [fake_data]
        set data [tweak $data dom_or2_1_fast {} cases [expr {$order eq "forward" ? $or2 : [lreverse $or2]}]]
        set data [tweak $data dom_ao21_1_fast {} cases [expr {$order eq "forward" ? $ao21 : [lreverse $ao21]}]]
        set text [study::keeper_evaluate_text $data]
        lappend texts [sentence $text "The weakest path at"] [sentence $text "In dom_or2"]
    }
    set texts
} -result [lrepeat 2 {The weakest path at 100 C is the A-B stack with its bottom input B rising last in dom_and2, the single device on B in dom_or2 and the A2-A1 stack with its bottom input A1 rising last in dom_ao21.} {In dom_or2 every path is a single device, and the paths at 100 C are less than 0.1 ps apart.}]

# Output pfet sweep of one cell: arc, part up to X and precharge arc of 0.84, 1.05 and 1.47 um,
# as changes from the chosen 1.26 um
proc out_p_sweep {data cell arcs xs precharges} {
    foreach w {0.84 1.05 1.47} arc $arcs x $xs precharge $precharges {
        set data [shift $data $cell [list out_p $w] arc $arc arc_x $x precharge_arc $precharge]
    }
    return $data
}

proc out_p_data {first second} {
    set data [fake_data]
    foreach cell $study::cells arc {96.40 82.13 98.64} {
        set data [tweak $data $cell {} arc $arc]
    }
    set data [out_p_sweep $data dom_and2_1_fast $first {-3.0 -1.4 1.4} {-26.7 -13.0 13.0}]
    set data [out_p_sweep $data dom_or2_1_fast $second {-2.9 -1.4 1.2} {-26.5 -12.9 12.9}]
    return [out_p_sweep $data dom_ao21_1_fast {11.0 4.6 -2.8} {-2.9 -1.4 1.3} {-26.6 -13.0 13.0}]
}

test out-p-orders {the output pfet steps read alike whichever cell gains most, each share taken of its own cell's arc} -body {
    list [study::out_p_text [out_p_data {10.9 4.5 -2.7} {10.4 4.2 -2.6}]] \
        [study::out_p_text [out_p_data {10.4 4.2 -2.6} {10.9 4.5 -2.7}]]
} -result {{A wider pfet speeds the rise of Y but loads X. Each step adds 1.2 to 1.6 ps to the part of the arc up to X at 50%, and the whole arc gains less at each step. From 0.84 um the steps of 0.21 um cut the whole arc by 6.2 to 6.4, then 4.2 to 4.6, then 2.6 to 2.8 ps, and each step adds 13 to 14 ps to the precharge arc. We chose 1.26 um, 3 times the nfet width. The next step, to 1.47 um, would cut the arc by a further 2.6 to 2.8 ps (2.8% to 3.2% of the arc) for 17% more pfet width and 13 ps more on the precharge arc.} {A wider pfet speeds the rise of Y but loads X. Each step adds 1.2 to 1.6 ps to the part of the arc up to X at 50%, and the whole arc gains less at each step. From 0.84 um the steps of 0.21 um cut the whole arc by 6.2 to 6.4, then 4.2 to 4.6, then 2.6 to 2.8 ps, and each step adds 13 to 14 ps to the precharge arc. We chose 1.26 um, 3 times the nfet width. The next step, to 1.47 um, would cut the arc by a further 2.6 to 2.8 ps (2.7% to 3.3% of the arc) for 17% more pfet width and 13 ps more on the precharge arc.}}

test out-p-growing-gain {a step that gains more than the one before is not said to gain less} -body {
    sentence [study::out_p_text [out_p_data {10.9 4.5 -7.0} {10.4 4.2 -2.6}]] "Each step"
} -result {Each step adds 1.2 to 1.6 ps to the part of the arc up to X at 50%.}

test precharge-pfet-orders {the precharge pfet sentence takes the range of the cells in either order} -body {
    set texts {}
    foreach precharges {{-103.9 -107.6 -128.8} {-128.8 -107.6 -103.9}} {
        set data [fake_data]
        foreach cell $study::cells precharge $precharges arc {0.67 0.61 0.65} {
            set data [shift $data $cell {precharge 0.63} precharge_arc $precharge arc $arc]
        }
        lappend texts [study::precharge_text $data]
    }
    set texts
} -result [lrepeat 2 {We keep the precharge pfet at 0.42 um for the same reason as the output nfet. At 0.63 um it would cut the precharge arc by 104 to 129 ps, slow the evaluate arc by 0.6 to 0.7 ps and add gate load to CLK.}]

test pulldown-orders {wider pull-downs that help one cell and slow another are named cell by cell} -body {
    set texts {}
    foreach wide {{-4.7 0.1 -2.0} {0.1 -4.7 -2.0}} {
        set data [fake_data]
        foreach cell $study::cells narrow {9.6 7.4 9.5} arc $wide precharge {32.7 34.7 48.9} {
            set data [shift $data $cell {pulldown 0.63} arc $narrow]
            set data [shift $data $cell {pulldown 1.05} arc $arc precharge_arc $precharge]
        }
        set data [tweak $data dom_ao21_1_fast {pulldown 1.05} {droop ss_100C_1v60} 5.1]
        lappend texts [study::pulldown_text $data]
    }
    set texts
} -result {{We keep the pull-downs at 0.84 um. At 0.63 um they would add 7.4 to 9.6 ps to the slowest evaluate arc at tt. At 1.05 um they load X and the data inputs, and the arc shrinks by 4.7 ps in dom_and2, grows by 0.1 ps in dom_or2 and shrinks by 2.0 ps in dom_ao21. At the same time the precharge arc grows by 33 to 49 ps, the gate width on each data input grows by 25%, and the droop of dom_ao21 at ss rises from 4.0% to 5.1%.} {We keep the pull-downs at 0.84 um. At 0.63 um they would add 7.4 to 9.6 ps to the slowest evaluate arc at tt. At 1.05 um they load X and the data inputs, and the arc grows by 0.1 ps in dom_and2, shrinks by 4.7 ps in dom_or2 and shrinks by 2.0 ps in dom_ao21. At the same time the precharge arc grows by 33 to 49 ps, the gate width on each data input grows by 25%, and the droop of dom_ao21 at ss rises from 4.0% to 5.1%.}}

test extra-slower-faster {named pull-downs that slow or speed the arc are each said so} -body {
    set data [fake_data]
    set cell dom_ao21_1_fast
    set data [shift $data $cell {MB1 0.63} arc 2.4 {evaluate 100} -2.0 precharge_arc -17.2 {droop ss_100C_1v60} 0.1]
    set data [tweak $data $cell {MB1 0.63} arc_case B1_A2]
    set data [shift $data $cell {MA1 1.05 MA2 1.05} arc -3.1 {evaluate 100} -9.6 precharge_arc 31.8 {droop ss_100C_1v60} 1.2]
    set data [tweak $data $cell {MA1 1.05 MA2 1.05} arc_case CLK_A1_A2]
    list [study::extra_text $data $cell {MB1 0.63}] [study::extra_text $data $cell {MA1 1.05 MA2 1.05}]
} -result {{With B1 at 0.63 um the slowest evaluate arc becomes B1_A2, at 91.4 ps, 2.4 ps slower than with the chosen widths. The weakest path at ss and 100 C speeds up by 2.0 ps, the precharge arc shrinks by 17 ps and the gate width on B1 shrinks by 25%, while the droop at ss rises from 4.0% to 4.1%.} {With A1 and A2 at 1.05 um the slowest evaluate arc becomes CLK_A1_A2, at 85.9 ps, 3.1 ps (3.5%) faster than with the chosen widths. The weakest path at ss and 100 C speeds up by 9.6 ps, the precharge arc grows by 32 ps and the gate width on A1 and A2 grows by 25%, while the droop at ss rises from 4.0% to 5.2%.}}

test method-slowest-arcs {the slowest arc of each cell is named with the arcs that tie with it} -body {
    set data [fake_data]
    set data [tweak $data dom_and2_1_fast {} arcs {A_B {40.0 50.0} B_A {43.0 53.4} CLK_A_B {35.0 48.0}} arc_case B_A]
    set data [tweak $data dom_or2_1_fast {} arcs {B {33.55 48.58} A {33.56 48.58} CLK_A_B {31.8 47.9}} arc_case A]
    set data [tweak $data dom_ao21_1_fast {} arcs {B1 {33.6 48.6} A1_A2 {44.6 54.1}} arc_case A1_A2]
    sentence [join [study::method $data "`make build/study/sizing.md`"] \n] "With the chosen widths"
} -result {With the chosen widths the slowest evaluate arc is B_A in dom_and2, A in dom_or2 (B ties with it) and A1_A2 in dom_ao21.}

test sharing-sequence {the charge-sharing sequence is told from the cell table} -body {
    study::sharing_text [fake_data] dom_ao21_1_fast
} -result {In dom_ao21 the node N1 between A2 and A1 can share charge with X. The worst sequence first evaluates with A1 high and A2 low, which discharges N1 while X stays high. A1 then falls during precharge, and in the next evaluate phase A2 rises with A1 and B1 low. N1 is then connected to X with nothing else to discharge it. The droop is VDD less the lowest X within 1 ns of A2 rising.}

test precharge-slack-past {a precharge arc past its bound is said to miss it} -body {
    study::precharge_slack_text [tweak [fake_data] dom_or2_1_fast {} precharge_arc 1012.0]
} -result {The precharge arc of the chosen widths misses its 1 ns bound by up to 12 ps.}

test sharing-keeper {the droop sentence follows the figures of the keeper sweep} -body {
    set data [fake_data]
    set cell dom_ao21_1_fast
    set data [tweak $data $cell {keeper 0.63} {droop tt_025C_1v80} 1.7 {droop ss_100C_1v60} 2.8 {droop ff_100C_1v95} 1.1 {evaluate 100} 144.5]
    set data [tweak $data $cell {keeper 0.84} {droop tt_025C_1v80} 1.3 {droop ss_100C_1v60} 2.1 {droop ff_100C_1v95} 0.8 {evaluate 100} 169.9]
    set data [tweak $data $cell {pulldown 0.63} {droop tt_025C_1v80} 1.9 {droop ss_100C_1v60} 3.1 {droop ff_100C_1v95} 1.2]
    set data [tweak $data $cell {pulldown 1.05} {droop tt_025C_1v80} 3.0 {droop ss_100C_1v60} 5.1 {droop ff_100C_1v95} 1.8]
    set data [tweak $data $cell {keeper_gate CLK} {droop tt_025C_1v80} 9.4 {droop ss_100C_1v60} 12.2 {droop ff_100C_1v95} 5.7]
    study::sharing_figures_text $data $cell
} -result {With the chosen widths X droops by 2.5% of VDD at tt, 4.0% at ss and 1.5% at ff, against the specification's limit of 10%. With the keeper's gate on CLK, X droops by up to 12.2% (at ss), past the limit, so the keeper is what keeps the droop within it. Each step of keeper width lowers the droop at every corner, to 2.1% at ss with a 0.84 um keeper, but the chosen keeper uses 40% of the budget at its worst corner, and each keeper step adds 22.5 to 25.4 ps to the weakest path of dom_ao21. With pull-downs of 0.63, 0.84 and 1.05 um the droop at ss is 3.1%, 4.0% and 5.1%, so a wider pull-down, which enlarges N1, raises the droop at every corner.}

test sharing-flat {a keeper that does not lower the droop is not said to} -body {
    set data [fake_data]
    set text [study::sharing_figures_text $data dom_ao21_1_fast]
    list [string match "*lowers the droop*" $text] [string match "*raises the droop*" $text]
} -result {0 0}

test page-first-line {the page opens with the generated-file line and the title} -body {
    lrange [split [study::markdown [fake_data] "`make build/study/sizing.md` on inputs"] \n] 0 1
} -result {{<!-- Generated by study/sizing/run.tcl; do not edit -->} {# Sizing of the fast domino cells}}

# logs

test rows-fake {rows carry the figures of the records} -body {
    set table [study::read_cell $setup dom_and2_1_fast]
    set row [lindex [study::rows $setup $table [fake_records $table]] 0]
    list [dict get $row arc_case] [format %.1f [dict get $row arc]] [format %.1f [dict get $row precharge_arc]] \
        [dict get $row evaluate] [format %.3f [dict get $row hold]]
} -result {B_A 82.0 400.0 {-40 91.0 100 121.0} 99.999}

test rows-no-fall {an evaluate case where X never falls is an error} -body {
    set table [study::read_cell $setup dom_and2_1_fast]
    set records [fake_records $table]
    set evaluate [dict get $records slow evaluate]
    lset evaluate 5 4 ""
    dict set records slow evaluate $evaluate
    outcome {study::rows $setup $table $records}
} -result {variant 1: X never falls to 10% of VDD at -40 C with B rising last}

test rows-no-precharge {a precharge arc that never switches is an error} -body {
    set table [study::read_cell $setup dom_or2_1_fast]
    set records [fake_records $table]
    set precharge [dict get $records slow precharge]
    lset precharge 3 1 ""
    dict set records slow precharge $precharge
    outcome {study::rows $setup $table $records}
} -result {variant 3: the precharge arc never switches}

test rows-bad-number {a garbled figure is an error} -body {
    set table [study::read_cell $setup dom_ao21_1_fast]
    set records [fake_records $table]
    set share [dict get $records hot share]
    lset share 2 1 1.9x
    dict set records hot share $share
    outcome {study::rows $setup $table $records}
} -result {ngspice output: shared node of variant 2 is '1.9x', not a number}

test rows-missing-log {a cell without one of its three logs is an error} -body {
    set table [study::read_cell $setup dom_and2_1_fast]
    set records [fake_records $table]
    dict unset records hot
    outcome {study::rows $setup $table $records}
} -result {no hot log}

test logs-missing {a missing log folder fails} -body {
    set table [study::read_cell $setup dom_and2_1_fast]
    outcome {study::cell_rows $setup $table [file join $work absent]}
} -match glob -result {ngspice output */absent/score/ngspice.txt: no such file}

test logs-garbled {a garbled log fails} -body {
    set table [study::read_cell $setup dom_and2_1_fast]
    place_logs [file join $work garbled] {sizing_garbled.txt sizing_stale.txt sizing_stale.txt}
    outcome {study::cell_rows $setup $table [file join $work garbled]}
} -match glob -result {*garbled record 'KS arc B_A 1 4.95912E-11 5.74227E-11 8.1E-12'}

test logs-truncated {a log whose run did not finish fails} -body {
    set table [study::read_cell $setup dom_and2_1_fast]
    place_logs [file join $work truncated] {sizing_stale.txt sizing_truncated.txt sizing_stale.txt}
    outcome {study::cell_rows $setup $table [file join $work truncated]}
} -match glob -result {*the run did not finish*}

test logs-stale {a log written for another list of variants fails} -body {
    set table [study::read_cell $setup dom_and2_1_fast]
    place_logs [file join $work stale] {sizing_stale.txt sizing_stale.txt sizing_stale.txt}
    outcome {study::cell_rows $setup $table [file join $work stale]}
} -result {dom_and2_1_fast: ngspice output of score: arc records for variants 0, 1, not for 0 to 12}

test page-no-inputs {the page is not written without the input list that make gives} -body {
    set saved [expr {[info exists env(KS_INPUTS)] ? $env(KS_INPUTS) : ""}]
    unset -nocomplain env(KS_INPUTS)
    set out [file join $work page.md]
    set result [list [outcome {study::page $root $out}] [file exists $out]]
    if {$saved ne ""} {
        set env(KS_INPUTS) $saved
    }
    set result
} -match glob -result {{KS_INPUTS is not set*} 0}

removeDirectory sizing_work
finish
