source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root study sleep blockop.tcl]

set extracted [file join $cases {sleep_blockop_{cell}.spice}]
set library [file join $cases {sleep_blockop_{corner}.lib}]
set small [blockop::setup $root [file join $cases sleep_blockop_block.v] $extracted $library]
set adder [blockop::setup $root {} $extracted $library]

proc plan {code {clock 1} {corner tt_025C_1v80}} {
    return [dict create code $code clock $clock corner $corner]
}

# The small block at a = 01, b = 1: g0 stays precharged, c0 discharges through B1
proc check_case {name {leak {}}} {
    set op [blockop::read_op [file join $::cases sleep_blockop_$name.txt]]
    if {$leak ne ""} {
        dict set op leak $leak
    }
    return [blockop::check_op $::small case [plan 3] $op]
}

# Supply current whose leakage lies the given percentage off the small block's Liberty sum
proc current_off {percent} {
    set sum [dict get [check_case clean] liberty]
    return [expr {$sum * (1 + $percent / 100.0) / 1.8 / 1e9}]
}

proc deck_lines {setup plan pattern} {
    set text [blockop::deck $setup $plan $::env(PDK_ROOT)]
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

# Nodesets of a deck as {X of each instance} and {Y of each net}
proc nodesets {setup plan} {
    set x {}
    set y {}
    foreach line [deck_lines $setup $plan {^\.nodeset }] {
        if {[regexp {^\.nodeset v\(x(\w+)\.x\)=(\S+)$} $line -> name value]} {
            dict set x $name $value
        } elseif {[regexp {^\.nodeset v\((\w+)\)=(\S+)$} $line -> net value]} {
            dict set y $net $value
        } else {
            error "unexpected nodeset '$line'"
        }
    }
    return [list $x $y]
}

# states

test state-clean {a solution on the logic levels passes, with one X low and one high} -body {
    set result [check_case clean]
    list [dict get $result x_low] [dict get $result x_high] [dict get $result vector] \
        [expr {abs([dict get $result difference]) <= 2}]
} -result {1 1 {a = 0x1, b = 1} 1}

test state-x-high {an X left high where the vector discharges it fails, naming the instance} -body {
    outcome {check_case x_high}
} -match regexp -result {^op case \(a = 0x1, b = 1\): c0 \(dom_ao21_1_fast\): xc0\.x solved at 1\.8 V, not within 0\.18 V of level 0; c0 \(dom_ao21_1_fast\): y solved at }

test state-x-low {an X discharged where it stays precharged fails, and so do the nets it drives} -body {
    outcome {check_case x_low}
} -match regexp -result {: g0 \(dom_and2_1_mixed\): xg0\.x solved at 3\.118e-09 V, not within 0\.18 V of level 1; g0 \(dom_and2_1_mixed\): g solved at 1\.8 V, .*; h0 \(xor2_1_mixed\): z solved at }

test state-rail {a node past a rail fails} -body {
    outcome {check_case rail}
} -match glob -result {*xc0.nf solved at -0.0210445 V, more than 0.005 V outside the rails}

test state-wrong-code {a log of another vector fails} -body {
    outcome {blockop::check_op $small case [plan 5] [blockop::read_op [file join $cases sleep_blockop_clean.txt]]}
} -match glob -result {*the log is of code 3 with the clock at 1, not code 5 with the clock at 1}

test state-wrong-clock {a log with the clock high fails an op with the clock low} -body {
    outcome {blockop::check_op $small case [plan 3 0] [blockop::read_op [file join $cases sleep_blockop_clean.txt]]}
} -match glob -result {*the log is of code 3 with the clock at 1, not code 3 with the clock at 0}

# leakage against Liberty

test leak-inside-high {1.99% above the Liberty sum passes} -body {
    format %.2f [dict get [check_case clean [current_off 1.99]] difference]
} -result 1.99

test leak-past-high {2.01% above the Liberty sum fails with both numbers} -body {
    outcome {check_case clean [current_off 2.01]}
} -match regexp -result {simulated block leakage 0\.01828 nW is \+2\.01% off the Liberty sum 0\.01792 nW, past 2%$}

test leak-inside-low {1.99% below the Liberty sum passes} -body {
    format %.2f [dict get [check_case clean [current_off -1.99]]  difference]
} -result -1.99

test leak-past-low {2.01% below the Liberty sum fails} -body {
    outcome {check_case clean [current_off -2.01]}
} -match glob -result {*is -2.01% off the Liberty sum*}

# logs

test log-missing {a missing log fails} -body {
    outcome {blockop::read_op [file join $cases sleep_blockop_absent.txt]}
} -match glob -result {ngspice output */sleep_blockop_absent.txt: no such file}

test log-garbled {a garbled node line fails} -body {
    outcome {blockop::read_op [file join $cases sleep_blockop_garbled.txt]}
} -match glob -result {*sleep_blockop_garbled.txt: voltage of xc0.n1 in state op is '8.452203e', not a number}

test log-nan {a node at nan fails} -body {
    outcome {blockop::read_op [file join $cases sleep_blockop_nan.txt]}
} -match glob -result {*sleep_blockop_nan.txt: voltage of y in state op is 'nan', not a number}

test log-truncated {a log that stops inside the node block fails} -body {
    outcome {blockop::read_op [file join $cases sleep_blockop_truncated.txt]}
} -match glob -result {*sleep_blockop_truncated.txt: the run did not finish*}

# decks

test deck-nodesets {every domino X and Y of the adder has a nodeset, X the complement of Y} -body {
    set code 66047
    set levels [dict get [sleep::evaluate [dict get $adder block] [dict get $adder tables] [dict get $adder ordered] $code 1] nets]
    set domino [lmap instance [dict get $adder block instances] {
        if {![sleep::is_domino [dict get $adder tables [lindex $instance 1]]]} continue
        lindex $instance 0
    }]
    lassign [nodesets $adder [plan $code]] x y
    set wrong {}
    foreach instance [dict get $adder block instances] {
        lassign $instance name cell pins
        if {$name ni $domino} continue
        set net [blockop::net_name [dict get $pins Y]]
        set level [dict get $levels [dict get $pins Y]]
        if {[dict get $y $net] != $level * 1.8 || [dict get $x $name] != (1 - $level) * 1.8} {
            lappend wrong $name
        }
    }
    list [llength $domino] [lsort [dict keys $x]] [dict size $y] $wrong
} -result [list 24 [lsort {g0 g1 g2 g3 g4 g5 g6 g7 p0 p1 p2 p3 p4 p5 p6 p7 carry0 carry1 carry2 carry3 carry4 carry5 carry6 carry7}] 24 {}]

test deck-abstol {the deck sets abstol to 1e-15} -body {
    deck_lines $adder [plan 66047] {^\.option}
} -result {{.option gmin=1e-15 abstol=1e-15}}

test deck-ports {instance lines follow the port order of each extracted subckt} -body {
    deck_lines $adder [plan 66047] {^x(h3|carry3|cout_inv) }
} -result {{xcarry3 p_3 c_3 g_3 clk c_4 vgnd vpwr dom_ao21_1_fast} {xh3 vpwr h_3 b_3 vgnd a_3 xor2_1_mixed} {xcout_inv cout cout_n vgnd vpwr inv_1}}

test deck-sources {every input bit, the clock and both supplies have one source} -body {
    set lines [deck_lines $adder [plan 66047] {^v_}]
    list [llength $lines] [lsearch -all -inline $lines {v_[cv]*}] [lsearch -inline $lines {v_a_7 *}] [lsearch -inline $lines {v_a_6 *}]
} -result {20 {{v_vgnd vgnd 0 0} {v_vpwr vpwr 0 1.8} {v_cin cin 0 1.8} {v_clk clk 0 1.8}} {v_a_7 a_7 0 1.8} {v_a_6 a_6 0 0}}

# vectors

test random-fixed {the random codes are the same on every call, distinct and in range} -body {
    set first [blockop::random_codes 42 4 17]
    set second [blockop::random_codes 42 4 17]
    list [expr {$first eq $second}] [llength [lsort -unique $first]] \
        [llength [lmap code $first {if {$code < 0 || $code >= (1 << 17)} {set code} continue}]] \
        [expr {[dict get [blockop::plan $adder {} r3] code] == [lindex $first 2]}]
} -result {1 4 0 1}

test sleep-code {the sleep op takes its code from the search's results} -body {
    blockop::sleep_code [file join $cases sleep_blockop_search.tcl]
} -result 66047

test op-names {the ops are the sleep state, block_vectors random vectors and the extra ops in order} -body {
    list [blockop::names $adder] [outcome {blockop::plan $adder {} r5}]
} -result {{sleep r1 r2 r3 r4 dr42 sleep_ss sleep_ff low} {no block op r5 (one of sleep, r1, r2, r3, r4, dr42, sleep_ss, sleep_ff, low)}}

test op-names-make {the Makefile runs exactly the ops that the settings name} -body {
    set text [ks::read_text [file join $root Makefile] Makefile]
    if {![regexp -line {^SLEEP_OPS := (.*)$} $text -> ops]} {
        error "the Makefile sets no SLEEP_OPS"
    }
    expr {$ops eq [blockop::names $adder]}
} -result 1

test op-plans {each op has its own code, clock level and corner} -body {
    lmap name {sleep r1 dr42 sleep_ss sleep_ff low} {
        set plan [blockop::plan $adder [file join $cases sleep_blockop_search.tcl] $name]
        list $name [dict get $plan code] [dict get $plan clock] [dict get $plan corner]
    }
} -result {{sleep 66047 1 tt_025C_1v80} {r1 68758 1 tt_025C_1v80} {dr42 12362 1 tt_025C_1v80} {sleep_ss 66047 1 ss_100C_1v60} {sleep_ff 66047 1 ff_100C_1v95} {low 12362 0 tt_025C_1v80}}

# extra ops

proc extra {entry} {
    blockop::extra_ops [dict create block_extra_ops [list odd $entry]] [dict get $::adder corners]
}

test extra-unknown-code {a code that is neither a number nor sleep fails} -body {
    outcome {extra {code slumber clock 1 corner tt_025C_1v80}}
} -result {sleep study settings: block extra op odd: code 'slumber' is neither a vector code nor the word sleep}

test extra-sleep-low {the sleep code with the clock low fails} -body {
    outcome {extra {code sleep clock 0 corner tt_025C_1v80}}
} -result {sleep study settings: block extra op odd: code sleep takes the sleep state, which holds the clock high}

test extra-corner {a corner that the limits lack fails} -body {
    outcome {extra {code 5 clock 1 corner tt_027C_1v80}}
} -result {sleep study settings: block extra op odd: no corner tt_027C_1v80 in the limits}

test extra-name {an extra op named like a random op fails} -body {
    outcome {blockop::extra_ops [dict create block_extra_ops {r7 {code 5 clock 1 corner tt_025C_1v80}}] [dict get $adder corners]}
} -match glob -result {*extra op r7: the name must be a lower-case word other than sleep and r1, r2, ...}

test deck-clock-low {with CLK low every X is set at VDD, every domino Y at 0 and CLK at 0} -body {
    lassign [nodesets $adder [plan 12362 0]] x y
    list [dict size $x] [lsort -unique [dict values $x]] [dict size $y] [lsort -unique [dict values $y]] \
        [deck_lines $adder [plan 12362 0] {^v_clk }] [deck_lines $adder [plan 12362 0] {^\* }]
} -result {24 1.8 24 0 {{v_clk clk 0 0}} {{* adder8_block at tt_025C_1v80, CLK low, a = 0x18, b = 0x25, cin = 0}}}

test deck-ss {an ss op takes the models, temperature and VDD of the ss corner} -body {
    set plan [plan 12362 1 ss_100C_1v60]
    lassign [nodesets $adder $plan] x y
    list [deck_lines $adder $plan {^(\.temp|v_vpwr|v_clk|v_a_4) }] [lsort -unique [concat [dict values $x] [dict values $y]]] \
        [deck_lines $adder $plan {^\.include .*/(parameters_fet_|corners/)[a-z]+(\.spice)?$}]
} -match glob -result {{{.temp 100} {v_vpwr vpwr 0 1.6} {v_a_4 a_4 0 1.6} {v_clk clk 0 1.6}} {0 1.6} {{*/parameters_fet_ss.spice} {*/corners/ss.spice}}}

test leak-own-corner {the Liberty sum of an op comes from its own corner's file} -body {
    set op [blockop::read_op [file join $cases sleep_blockop_clean_ss.txt]]
    dict set op leak [expr {0.0594 / 1.6 / 1e9}]
    set ss [blockop::check_op $small case [plan 3 1 ss_100C_1v60] $op]
    list [dict get $ss corner] [dict get $ss clock] [dict get $ss liberty] [dict get [check_case clean] liberty]
} -result {ss_100C_1v60 1 0.0594511 0.0179153}

finish
