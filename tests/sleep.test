source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root study sleep run.tcl]

set adder [sleep::read_block [file join $root block adder8_block.v]]
set adder_tables [sleep::cell_tables $root $adder]

# A Liberty of leakage states only. Each value names its cell and state: the cell's
# place in the list plus the state code (inputs in table order, first most significant)
# in thousandths, so a wrong look-up shows in the figure.
proc case_liberty {path tables {skip {}} {garble {}}} {
    set lines [list "library (\"case\") \{"]
    set index 0
    foreach cell [lsort [dict keys $tables]] {
        incr index
        lassign [ks::cell_pins [dict get $tables $cell]] inputs
        lappend lines "    cell (\"$cell\") \{"
        if {[llength $inputs] == 0} {
            lappend lines "        cell_leakage_power : 0;" "    \}"
            continue
        }
        set code 0
        foreach state [ks::vectors $inputs] {
            set when [join [lmap {pin value} $state {expr {$value ? $pin : "!$pin"}}] &]
            set value [format %.3f [expr {$index + $code / 1000.0}]]
            if {"$cell $when" eq $garble} {
                set value 0.0x1
            }
            if {"$cell $when" ne $skip} {
                lappend lines "        leakage_power () \{" "            when : \"$when\";" "            value : $value;" "        \}"
            }
            incr code
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    ks::write_text $path [join $lines \n]
    return $path
}

set work [file join $root build test sleep]
file mkdir $work
set case_lib [case_liberty [file join $work case.lib] $adder_tables]

# pickers

test least-first-lower {the least of two unequal values, the lower listed first} -body {
    sleep::least {one 1.5 two 2.5} figure
} -result one

test least-second-lower {the least of two unequal values, the lower listed second} -body {
    sleep::least {one 2.5 two 1.5} figure
} -result two

test least-tie {of two equal values the first listed wins} -body {
    list [sleep::least {one 2.0 two 2.0} figure] [sleep::least {two 2.0 one 2.0} figure]
} -result {one two}

test least-garbled {a garbled value fails, naming it} -body {
    outcome {sleep::least {one 1.0 two 1.O} figure}
} -result {figure of two is '1.O', not a number}

test least-nan {nan is no value} -body {
    outcome {sleep::least {one nan two 1.0} figure}
} -result {figure of one is 'nan', not a number}

test least-hex {a hexadecimal figure is no figure of ours} -body {
    outcome {sleep::least {one 0x10 two 1.0} figure}
} -result {figure of one is '0x10', not a number}

test least-empty {nothing to pick from fails} -body {
    outcome {sleep::least {} figure}
} -result {figure: no candidates to pick from}

# choice of combination on made-up figures: the block as netlisted first, then two
# others, each 20 ps faster on the chain

proc combination_case {first_cost second_cost {second_sleep 1.0}} {
    set params [dict create exchange_ps_per_nw 10 sleep_tie_percent 0.1 block_corner tt]
    set rows [list [dict create options {base base} chain 100.0 tt {0 1.0 1 1.0 sleep 1.0}]]
    foreach cost [list $first_cost $second_cost] sleep [list 1.0 $second_sleep] options {{one base} {base two}} {
        # cost = added - 20 / 10, so the mean is 1 + cost + 2
        set mean [expr {1.0 + $cost + 2.0}]
        lappend rows [dict create options $options chain 80.0 tt [list 0 $mean 1 $mean sleep $sleep]]
    }
    return [dict get [sleep::choose_combination $rows $params] chosen]
}

test combination-first-cheaper {the combination of lower cost wins, listed first} -body {
    combination_case -0.5 -0.2
} -result 1

test combination-second-cheaper {the combination of lower cost wins, listed second} -body {
    combination_case -0.2 -0.5
} -result 2

test combination-tie {of equal costs the first listed wins} -body {
    combination_case -0.5 -0.5
} -result 1

test combination-base {the block as netlisted wins when every other costs more} -body {
    combination_case 0.3 0.2
} -result 0

test combination-base-tie {the block as netlisted wins a tie} -body {
    combination_case 0.0 0.0
} -result 0

test combination-sleep-past {a combination 0.11% above in the sleep state is not taken, however cheap} -body {
    combination_case -0.2 -0.5 1.0011
} -result 1

test combination-sleep-inside {a combination 0.09% above in the sleep state is taken} -body {
    combination_case -0.2 -0.5 1.0009
} -result 2

test combination-base-first {rows that do not start with the block as netlisted fail} -body {
    set params [dict create exchange_ps_per_nw 10 sleep_tie_percent 0.1 block_corner tt]
    outcome {sleep::choose_combination [list [dict create options {one base} chain 1.0 tt {0 1.0 1 1.0 sleep 1.0}]] $params}
} -result {the first combination is not the block as netlisted}

test combination-garbled {a garbled chain delay fails} -body {
    set params [dict create exchange_ps_per_nw 10 sleep_tie_percent 0.1 block_corner tt]
    outcome {sleep::choose_combination [list [dict create options {base base} chain 1.0 tt {0 1.0 1 1.0 sleep 1.0}] \
        [dict create options {one base} chain 1.O tt {0 1.0 1 1.0 sleep 1.0}]] $params}
} -result {chain delay is '1.O', not a number}

# chain delay on the adder with made-up arcs: g and p of bit 0 are parallel branches
# into carry0, so only the later one counts

proc chain_case {g_clock p_clock} {
    set params [sleep::params $::root]
    set delays [dict create dom_and2_1_mixed [list CLK_A_B $g_clock] dom_ao21_1_mixed [list CLK_A1_A2 $p_clock] \
        dom_ao21_1_fast {A1_A2 30.0 B1_A1 20.0 A2_A1 10.0}]
    sleep::chain_delay $::root $::adder $::adder_tables $params $delays
}

test chain-p-later {p later: p + A1_A2 + 7 ripples = 100 + 30 + 70} -body {
    chain_case 50.0 100.0
} -result 200.0

test chain-g-later {g later: g + B1_A1 + 7 ripples = 150 + 20 + 70} -body {
    chain_case 150.0 100.0
} -result 240.0

test chain-tie {both branches equal: 110 + 20 = 100 + 30, plus 70} -body {
    chain_case 110.0 100.0
} -result 200.0

test chain-garbled {a garbled arc fails} -body {
    outcome {chain_case 1x0 100.0}
} -result {dom_and2_1_mixed arc CLK_A_B is '1x0', not a number}

# Liberty states

test liberty-states {every state of every cell is read, keyed in table order} -body {
    set leakage [sleep::liberty_leakage $case_lib $adder_tables]
    list [dict get $leakage dom_and2_1_mixed {1 1 1}] [dict get $leakage inv_1 {0}] [dict size [dict get $leakage dom_ao21_1_fast]]
} -result {1.007 4.0 16}

test liberty-missing-state {a cell without one of its states fails} -body {
    set path [case_liberty [file join $work missing.lib] $adder_tables {xor2_1_mixed A&!B}]
    outcome {sleep::liberty_leakage $path $adder_tables}
} -match glob -result {Liberty *missing.lib: xor2_1_mixed has no leakage for A=1 B=0}

test liberty-garbled-state {a value that is not a number fails} -body {
    set path [case_liberty [file join $work garbled.lib] $adder_tables {} {dom_ao21_1_fast A1&A2&B1&CLK}]
    outcome {sleep::liberty_leakage $path $adder_tables}
} -match glob -result {Liberty *garbled.lib: dom_ao21_1_fast leakage when 'A1&A2&B1&CLK' is '0.0x1', not a number of nW}

test liberty-missing-cell {a cell that the Liberty lacks fails} -body {
    set tables [dict merge $adder_tables [dict create dom_or2_1_fast [sleep::table $root dom_or2_1_fast]]]
    outcome {sleep::liberty_leakage $case_lib $tables}
} -result {Liberty: no cell dom_or2_1_fast}

test liberty-missing-file {a missing Liberty file fails} -body {
    outcome {sleep::liberty_leakage [file join $work none.lib] $adder_tables}
} -match glob -result {*none.lib*}

# instance states

# Bit 3 of a = b = 0xFF, cin = 1 with CLK high. g3 = a3 & b3 = 1 and p3 = a3 | b3 = 1.
# The carry into bit 3 is 1, because every lower bit generates, so carry3 sees
# A1 = p3 = 1, A2 = c3 = 1, B1 = g3 = 1. h3 = 1 ^ 1 = 0 and s3 sees A = h3 = 0,
# B = c3 = 1. Cells in name order are dom_and2_1_mixed 1, dom_ao21_1_fast 2,
# dom_ao21_1_mixed 3, inv_1 4, xor2_1 5 and xor2_1_mixed 6, so the figures are 1.007
# (A B CLK 111), 3.015 and 2.015 (A1 A2 B1 CLK 1111), 6.003 (A B 11) and 6.001 (A B 01).
test bit3-all-ones {bit 3 of the all-ones vector, worked by hand} -body {
    set ordered [sleep::order $adder $adder_tables]
    set evaluation [sleep::evaluate $adder $adder_tables $ordered [expr {(1 << 17) - 1}] 1]
    set shares [dict get [sleep::block_leakage $adder $adder_tables [sleep::liberty_leakage $case_lib $adder_tables] $evaluation] instances]
    lmap name {g3 p3 carry3 h3 s3} {list $name [dict get $evaluation states $name] [dict get $shares $name]}
} -result {{g3 {A 1 B 1 CLK 1} 1.007} {p3 {A1 1 A2 1 B1 1 CLK 1} 3.015} {carry3 {A1 1 A2 1 B1 1 CLK 1} 2.015} {h3 {A 1 B 1} 6.003} {s3 {A 0 B 1} 6.001}}

test clock-low-precharged {with CLK low every domino output is low, whatever the vector} -body {
    set ordered [sleep::order $adder $adder_tables]
    set nets [dict get [sleep::evaluate $adder $adder_tables $ordered [expr {(1 << 17) - 1}] 0] nets]
    lsort -unique [lmap net {g[0] p[7] c[1] c[7] cout} {dict get $nets $net}]
} -result 0

test vector-text {a vector code reads as the ports in header order} -body {
    lassign [sleep::block_inputs $adder $adder_tables] clock data
    list $clock [sleep::vector_text $data 66047]
} -result {CLK {a = 0x80, b = 0xFF, cin = 1}}

test chain-adder {the longest domino chain of the adder has nine stages: g or p of bit 0 and eight carries} -body {
    sleep::chain $adder $adder_tables {g {pattern {^g\d+$}} p {pattern {^p\d+$}} c {pattern {^carry\d+$}}}
} -result {stages 9 roles {g 1 p 1 c 8}}

# scan over every vector of a small block

proc small_block {name text} {
    set path [file join $::work $name.v]
    ks::write_text $path $text
    return [sleep::read_block $path]
}

set small [small_block small {module small (CLK, a, b, y, z);
    input CLK;
    input a;
    input b;
    output y;
    output z;
    dom_and2_1_mixed g (.A(a), .B(b), .CLK(CLK), .Y(y));
    inv_1 i (.A(a), .Y(z));
endmodule}]
set small_tables [sleep::cell_tables $root $small]

test scan-small {mean, least and greatest over the four vectors, worked by hand} -body {
    # CLK high: and2 at A B 00, 01, 10, 11 is 1.001 1.003 1.005 1.007 and inv_1 at
    # a = 0 or 1 is 4.000 or 4.001 (the adder's case Liberty), so the sums are 5.001,
    # 5.003, 5.006 and 5.008
    set scan [lindex [sleep::scan $small $small_tables [list [sleep::liberty_leakage $case_lib $small_tables]] 1] 0]
    list [format %.5f [dict get $scan mean]] [dict get $scan least_code] [format %.3f [dict get $scan least]] \
        [dict get $scan greatest_code] [format %.3f [dict get $scan greatest]]
} -result {5.00450 0 5.001 3 5.008}

test scan-small-reversed {with the values reversed the least and greatest swap codes} -body {
    set leakage [sleep::liberty_leakage $case_lib $small_tables]
    foreach cell {dom_and2_1_mixed inv_1} {
        set states [dict get $leakage $cell]
        set keys [dict keys $states]
        set values [lreverse [dict values $states]]
        dict set leakage $cell [concat {*}[lmap key $keys value $values {list $key $value}]]
    }
    set scan [lindex [sleep::scan $small $small_tables [list $leakage] 1] 0]
    list [dict get $scan least_code] [dict get $scan greatest_code]
} -result {3 0}

test scan-small-tie {equal sums keep the lowest code} -body {
    set leakage [sleep::liberty_leakage $case_lib $small_tables]
    dict set leakage dom_and2_1_mixed [dict map {key value} [dict get $leakage dom_and2_1_mixed] {expr 1.0}]
    dict set leakage inv_1 {0 5.0 1 5.0}
    set scan [lindex [sleep::scan $small $small_tables [list $leakage] 1] 0]
    list [dict get $scan least_code] [dict get $scan greatest_code]
} -result {0 0}

test scan-agrees-with-evaluate {the scan's least agrees with the evaluator on its vector} -body {
    set leakage [sleep::liberty_leakage $case_lib $adder_tables]
    set scan [lindex [sleep::scan $adder $adder_tables [list $leakage] 1] 0]
    set evaluation [sleep::evaluate $adder $adder_tables [sleep::order $adder $adder_tables] [dict get $scan least_code] 1]
    expr {abs([dict get [sleep::block_leakage $adder $adder_tables $leakage $evaluation] total] - [dict get $scan least]) < 1e-9}
} -result 1

# the state whose worst ratio to each corner's least is least, on the small block with
# two made-up corners: sums by code 00 01 10 11 are 1 2 3 4 at the first and 8 4 2 1
# at the second, so the ratios are 1, 2, 3, 4 and 8, 4, 2, 1, and the worst of each code
# is 8 4 3 4: code 2 (a = 1, b = 0) wins

proc corner_tables {and2 inv} {
    return [dict create dom_and2_1_mixed [concat {*}[lmap key {{0 0 1} {0 1 1} {1 0 1} {1 1 1} {0 0 0} {0 1 0} {1 0 0} {1 1 0}} \
        value [concat $and2 {0 0 0 0}] {list $key $value}]] inv_1 [list 0 [lindex $inv 0] 1 [lindex $inv 1]]]
}

test minimax-small {the least worst ratio over two corners, worked by hand} -body {
    set first [corner_tables {1.0 2.0 2.0 3.0} {0.0 1.0}]
    set second [corner_tables {8.0 4.0 1.0 0.0} {0.0 1.0}]
    lindex [sleep::scan $small $small_tables [list $first $second] 1 {1.0 1.0}] end
} -result {worst 3.0 code 2}

test minimax-small-swapped {with the corners swapped the same state wins} -body {
    set first [corner_tables {1.0 2.0 2.0 3.0} {0.0 1.0}]
    set second [corner_tables {8.0 4.0 1.0 0.0} {0.0 1.0}]
    lindex [sleep::scan $small $small_tables [list $second $first] 1 {1.0 1.0}] end
} -result {worst 3.0 code 2}

test minimax-small-other {reversing the first corner's sums moves the winner} -body {
    # first corner sums 4 3 2 1 with the second 8 4 2 1: worst 8 4 2 1, so code 3 wins
    set first [corner_tables {4.0 3.0 1.0 0.0} {0.0 1.0}]
    set second [corner_tables {8.0 4.0 1.0 0.0} {0.0 1.0}]
    lindex [sleep::scan $small $small_tables [list $first $second] 1 {1.0 1.0}] end
} -result {worst 1.0 code 3}

test minimax-tie {equal worst ratios keep the lowest code} -body {
    set flat [corner_tables {1.0 1.0 1.0 1.0} {0.0 0.0}]
    lindex [sleep::scan $small $small_tables [list $flat $flat] 1 {1.0 1.0}] end
} -result {worst 1.0 code 0}

test minimax-bound-zero {a corner whose least is zero fails} -body {
    set flat [corner_tables {1.0 1.0 1.0 1.0} {0.0 0.0}]
    outcome {sleep::scan $small $small_tables [list $flat] 1 {0.0}}
} -result {bound 0.0 of leakage table 0 is not above zero}

test histogram-small {how often each instance sees each state over the four vectors} -body {
    dict get [sleep::histogram $small $small_tables 1] counts
} -result {g {0 1 0 1 0 1 0 1} i {2 2}}

test histogram-mean {the mean from the histogram equals the scan's mean on the adder} -body {
    set leakage [sleep::liberty_leakage $case_lib $adder_tables]
    set result {}
    foreach level {0 1} {
        set scan [lindex [sleep::scan $adder $adder_tables [list $leakage] $level] 0]
        set mean [sleep::histogram_mean [sleep::histogram $adder $adder_tables $level] $adder $adder_tables $leakage]
        lappend result [expr {abs($mean - [dict get $scan mean]) < 1e-9 * $mean}]
    }
    set result
} -result {1 1}

# netlists

test block-garbled {a statement that is neither a declaration nor an instance fails} -body {
    outcome {small_block garbled {module g (a, y);
    input a;
    output y;
    inv_1 i (.A(a), .Y(y));
    assign y = a;
endmodule}}
} -match glob -result {netlist *garbled.v: cannot read 'assign y = a'}

test block-undriven {an input that nothing drives fails} -body {
    set block [small_block undriven {module u (a, y);
    input a;
    output y;
    wire n;
    inv_1 i (.A(n), .Y(y));
endmodule}]
    outcome {sleep::order $block [sleep::cell_tables $::root $block]}
} -result {instances i wait on nets that nothing drives}

test block-two-drivers {a net with two drivers fails} -body {
    set block [small_block doubled {module d (a, y);
    input a;
    output y;
    inv_1 i (.A(a), .Y(y));
    inv_1 j (.A(a), .Y(y));
endmodule}]
    outcome {sleep::order $block [sleep::cell_tables $::root $block]}
} -result {instance j (inv_1): net y has a second driver}

# schematic against Liberty

test agreement-inside {a schematic figure 1.9% off its Liberty one passes} -body {
    dict get [sleep::agreement {inv_1 {0 1.019 1 2.0}} {inv_1 {0 1.0 1 2.0}} 2] cell
} -result inv_1

test agreement-past {a schematic figure 2.1% off its Liberty one fails} -body {
    outcome {sleep::agreement {inv_1 {0 1.0 1 2.042}} {inv_1 {0 1.0 1 2.0}} 2}
} -result {inv_1 in state 1: 2042 pW at schematic level against 2000 pW in Liberty, more than 2% apart}

test agreement-below {a schematic figure 2.1% below fails too} -body {
    outcome {sleep::agreement {inv_1 {0 0.979 1 2.0}} {inv_1 {0 1.0 1 2.0}} 2}
} -result {inv_1 in state 0: 979 pW at schematic level against 1000 pW in Liberty, more than 2% apart}

test agreement-missing {a cell with a Liberty figure but a missing schematic state fails} -body {
    outcome {sleep::agreement {inv_1 {0 1.0}} {inv_1 {0 1.0 1 2.0}} 2}
} -result {inv_1: no schematic-level figure for state 1}

finish
