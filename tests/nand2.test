source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root assign nand2.tcl]
set setup [ks::nand2_setup $root]

# Rows for all 16 assignments. base holds the fast arcs in ps; each raised group
# scales the arcs it names by its percent and takes its leakage share (pW) away.
proc synthetic_rows {setup base slow save} {
    set fast [lindex [dict get $setup assignments] 0]
    set rows {}
    foreach assignment [dict get $setup assignments] {
        set arcs $base
        set leakage 250.0
        foreach {group model} $assignment {
            if {$model eq [dict get $fast $group]} continue
            if {[dict exists $slow $group]} {
                dict for {arc percent} [dict get $slow $group] {
                    dict set arcs $arc [expr {[dict get $arcs $arc] * (1 + $percent / 100.0)}]
                }
            }
            set leakage [expr {$leakage - [dict get $save $group]}]
        }
        set arcs [dict map {arc value} $arcs {expr {$value * 1e-12}}]
        lappend rows [dict create code [ks::variant_code $assignment] assignment $assignment arcs $arcs \
            worst [tcl::mathfunc::max {*}[dict values $arcs]] leakage $leakage]
    }
    return $rows
}

set base {A1rise 57.0 A1fall 85.0 A2rise 58.0 A2fall 78.0}
set pfets {p1 {A1fall 25} p2 {A2fall 25}}
set savings {n1 1.0 n2 1.5 p1 120.0 p2 120.0}

# MN1 moves the worst arc (A1fall) by the given percent, MN2 by 10%
proc page_for {percent {save {}} {arcs {}}} {
    set slow [dict merge $::pfets [dict create n1 [list A1rise 20 A2rise 5 A1fall $percent] n2 {A2rise 20 A1fall 10}]]
    set base [expr {$arcs eq "" ? $::base : $arcs}]
    set rows [synthetic_rows $::setup $base $slow [dict merge $::savings $save]]
    return [ks::nand2_page $::setup $rows "a test run"]
}

# The paragraph of the page that starts with the given text
proc paragraph {page start} {
    foreach line [split $page \n] {
        if {[string match "$start*" $line]} {
            return $line
        }
    }
    return "no paragraph starting '$start'"
}

# page sentences

test nand2-page-zero {a device that leaves the worst arc alone is off it, and the arcs it slows are named} -body {
    paragraph [page_for 0] "Raising MN1"
} -result {Raising MN1 to nfet_01v8 leaves the gate delay at 85.00 ps, within the 1% bound, so MN1 is off the worst arc. It is not off every arc. Raising it slows A1 rising by 20.0% (57.00 ps to 68.40 ps) and A2 rising by 5.0% (58.00 ps to 60.90 ps). The other arcs move by 1% or less (A1 falling +0.0%, A2 falling +0.0%). The mean leakage falls from 250 pW to 249 pW (0.4% less). Raising MN2, MP1 or MP2 instead moves the gate delay by more than 1%: MN2 by +10.00% (to 93.50 ps), MP1 by +25.00% (to 106.25 ps) and MP2 by +14.71% (to 97.50 ps, where A2 falling becomes the worst arc).}

test nand2-page-zero-paper {with the worst arc unmoved the page agrees with the paper on the delay and the slowed arcs} -body {
    paragraph [page_for 0] "In both gates"
} -result {In both gates the worst arc is one on which the output rises. Like T1, the device we raise (MN1) is an nfet. Both leave the gate delay unchanged. Both slow the same arcs by more than 1% (A1 rising and A2 rising, the arcs on which the output falls). Our leakage saving is smaller, 0.4% against the paper's 46.2%.}

test nand2-page-ten {a device that slows the worst arc by 10% is not off it, and no device is} -body {
    set page [page_for 10]
    list [paragraph $page "No single"] [paragraph $page "In both gates"]
} -result {{No single device is off the worst arc. Raising any one of them moves the gate delay by more than 1%: MN1 by +10.00% (to 93.50 ps), MN2 by +10.00% (to 93.50 ps), MP1 by +25.00% (to 106.25 ps) and MP2 by +14.71% (to 97.50 ps, where A2 falling becomes the worst arc).} {In both gates the worst arc is one on which the output rises. We have no device to set against T1, since every single device moves our gate delay by more than 1%.}}

test nand2-page-past-bound {1.01% on the worst arc is past the bound} -body {
    paragraph [page_for 1.01] "No single"
} -match glob -result {No single device is off the worst arc.*MN1 by +1.01% (to 85.86 ps)*}

test nand2-page-inside-bound {0.99% on the worst arc is inside the bound, and the page says the delay agrees only within it} -body {
    set page [page_for 0.99]
    list [paragraph $page "Raising MN1"] [paragraph $page "In both gates"]
} -match glob -result {{Raising MN1 to nfet_01v8 moves the gate delay from 85.00 ps to 85.84 ps (+0.99%), within the 1% bound, so MN1 is off the worst arc.*} {*MN1 moves our gate delay by +0.99%, against +0.00% for T1, so the two agree only within the 1% bound.*}}

test nand2-page-off-every-arc {a device that moves no arc past the bound is off every arc, and the slowed arcs then differ from the paper's} -body {
    set rows [synthetic_rows $setup $base [dict merge $pfets {n1 {A1rise 0.5} n2 {A1fall 10}}] $savings]
    set page [ks::nand2_page $setup $rows "a test run"]
    list [regexp {It is off every arc, since raising it moves each arc by 1% or less} $page] \
        [regexp {The arcs slowed by more than 1% differ\. T1 slows a1 rising and a2 rising, while MN1 slows no arc\.} $page]
} -result {1 1}

test nand2-page-pfet-leaks {the page names the pfets as the leaky pair only when raising them saves more} -body {
    set pfet_page [page_for 0]
    set nfet_page [page_for 0 {n1 100.0 n2 100.0 p1 1.0 p2 1.5}]
    list [regexp {so here the pfets carry more of the leakage\. Neither of them is off the worst arc} $pfet_page] \
        [regexp {so here the nfets carry more of the leakage\. MN1 is off the worst arc\.} $nfet_page]
} -result {1 1}

test nand2-page-worst-arc-orders {the worst arc of the fast gate is the greater one, whichever of A1 falling and A2 falling it is} -body {
    set first [page_for 0 {} {A1rise 57.0 A1fall 85.0 A2rise 58.0 A2fall 78.0}]
    set second [page_for 0 {} {A1rise 57.0 A1fall 78.0 A2rise 58.0 A2fall 85.0}]
    list [paragraph $first "The worst arc"] [paragraph $second "The worst arc"]
} -result {{The worst arc of the fast NAND2 is A1 falling (Y rising), at 85.00 ps. In the paper's Table 1 it is a2 falling (F rising), at 119.44 ps.} {The worst arc of the fast NAND2 is A2 falling (Y rising), at 85.00 ps. In the paper's Table 1 it is a2 falling (F rising), at 119.44 ps.}}

test nand2-page-best-orders {of two devices off the worst arc the less leaky one is taken, whichever it is} -body {
    set slow [dict merge $pfets {n1 {A1rise 20} n2 {A2rise 20}}]
    set mn1 [ks::nand2_page $setup [synthetic_rows $setup $base $slow [dict merge $savings {n1 2.0 n2 1.0}]] "a test run"]
    set mn2 [ks::nand2_page $setup [synthetic_rows $setup $base $slow [dict merge $savings {n1 1.0 n2 2.0}]] "a test run"]
    list [paragraph $mn1 "MN1 and MN2"] [paragraph $mn2 "MN1 and MN2"]
} -match glob -result {{MN1 and MN2 are both off the worst arc, since raising either moves the gate delay by 1% or less. We take MN1, whose variant leaks least. Raising MN1 *} {MN1 and MN2 are both off the worst arc, since raising either moves the gate delay by 1% or less. We take MN2, whose variant leaks least. Raising MN2 *}}

test nand2-page-marker {the page starts with the generated-file marker and names no commit} -body {
    set page [page_for 0]
    list [lindex [split $page \n] 0] [regexp -nocase {commit} $page]
} -result {{<!-- Generated by assign/nand2.tcl; do not edit -->} 0}

# picks

test nand2-worst-arc-orders {the slower arc is picked in both orders} -body {
    list [ks::nand2_worst_arc {A1rise 5e-11 A1fall 8e-11}] [ks::nand2_worst_arc {A1fall 8e-11 A1rise 5e-11}]
} -result {A1fall A1fall}

test nand2-least-leaky-orders {the less leaky entry is picked in both orders} -body {
    set a {device MN1 leakage 250.0}
    set b {device MN2 leakage 240.0}
    list [dict get [ks::nand2_least_leaky [list $a $b]] device] [dict get [ks::nand2_least_leaky [list $b $a]] device]
} -result {MN2 MN2}

test nand2-worst-arc-empty {no arcs to pick from fails} -body {
    outcome {ks::nand2_worst_arc {}}
} -result {no evaluate arc to pick the critical arc from}

test nand2-worst-arc-garbled {a garbled delay fails instead of being compared as text} -body {
    outcome {ks::nand2_worst_arc {A1rise 5e-11 A1fall 8e-1l}}
} -result {delay of arc A1fall is '8e-1l', not a number}

# ngspice log

test nand2-log-run {a whole log gives 16 rows, the fast one first} -body {
    set rows [ks::nand2_rows $setup [ks::read_nand2_log [file join $cases nand2_run.txt]]]
    set fast [lindex $rows 0]
    list [llength $rows] [dict get $fast code] [ks::nand2_ps [dict get $fast worst]] [ks::f3 [dict get $fast leakage]]
} -result {16 LLSS 84.76 254}

test nand2-log-garbled {a garbled number fails} -body {
    outcome {ks::read_nand2_log [file join $cases nand2_garbled.txt]}
} -match glob -result {*A1rise of variant 5 is '6.1557SE-11', not a number}

test nand2-log-truncated {a log cut off before its end record fails} -body {
    outcome {ks::read_nand2_log [file join $cases nand2_truncated.txt]}
} -match glob -result {*the run did not finish*}

test nand2-log-absent {a missing log fails} -body {
    outcome {ks::read_nand2_log [file join $cases nand2_absent.txt]}
} -match glob -result {*nand2_absent.txt: no such file}

test nand2-log-no-crossing {a measure that found nothing fails} -body {
    outcome {ks::read_nand2_log [file join $cases nand2_no_crossing.txt]}
} -match glob -result {*no arc A1fall for variant 0}

test nand2-log-missing-arc {a variant without one of its arcs fails} -body {
    outcome {ks::nand2_rows $setup [ks::read_nand2_log [file join $cases nand2_missing_arc.txt]]}
} -match glob -result {*variant 7 has arc records for {A1fall A1rise A2rise}*}

test nand2-log-stale {a log whose variants differ from the study's fails} -body {
    outcome {ks::nand2_rows $setup [ks::read_nand2_log [file join $cases nand2_stale.txt]]}
} -match glob -result {*variant 3 is LLSH, the study's is LLHH*}

test nand2-page-no-log {the page writer fails without a log} -body {
    set ::env(KS_INPUTS) "assign/nand2.tcl study/nand2/nand2.tcl"
    outcome {ks::nand2_write_page $root [file join $cases nand2_absent] [file join $cases nand2_absent.md]}
} -cleanup {
    unset ::env(KS_INPUTS)
} -match glob -result {*ngspice.txt: no such file}

finish
