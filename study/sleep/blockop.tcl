# Whole-block leakage on the extracted cells: tclsh study/sleep/blockop.tcl deck NAME FOLDER | results OUT

set here [file dirname [file normalize [info script]]]
source [file join $here block.tcl]
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
foreach part {corners deck measure} {
    source [file join $root char $part.tcl]
}

namespace eval blockop {}

# Block, tables, corners and file names. A test passes its own netlist and path
# patterns for the extracted cells and the Liberty files, where {cell} and {corner}
# stand for the names.
proc blockop::setup {root {netlist {}} {extracted {}} {library {}}} {
    if {$netlist eq ""} {
        set netlist [file join $root block adder8_block.v]
    }
    if {$extracted eq ""} {
        set extracted [file join $root build extracted {{cell}.spice}]
    }
    if {$library eq ""} {
        set library [file join $root build lib {keeperslice__{corner}.lib}]
    }
    set params [ks::load_dict [file join $root study sleep params.tcl] "sleep study settings"]
    set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
    foreach key {block_corner block_extra_ops} {
        if {![dict exists $params $key]} {
            error "sleep study settings: no $key"
        }
    }
    if {![dict exists $corners [dict get $params block_corner]]} {
        error "no corner [dict get $params block_corner] in the limits"
    }
    set block [sleep::read_block $netlist]
    set tables [sleep::cell_tables $root $block]
    lassign [sleep::block_inputs $block $tables] clock data
    return [dict create params $params corners $corners extra [blockop::extra_ops $params $corners] \
        block $block tables $tables ordered [sleep::order $block $tables] clock $clock data $data \
        extracted $extracted library $library \
        options [ks::read_spice_options [file join $root signoff keeperslice.toml]]]
}

# Ops of block_extra_ops, each with a vector code or the word sleep, a clock level and
# a corner of the limits. A name becomes a folder and a make target.
proc blockop::extra_ops {params corners} {
    set ops [dict get $params block_extra_ops]
    if {[catch {dict size $ops}]} {
        error "sleep study settings: block_extra_ops is not a dict"
    }
    dict for {name entry} $ops {
        set what "sleep study settings: block extra op $name"
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || $name eq "sleep" || [regexp {^r[0-9]+$} $name]} {
            error "$what: the name must be a lower-case word other than sleep and r1, r2, ..."
        }
        if {[catch {lsort [dict keys $entry]} keys] || $keys ne {clock code corner}} {
            error "$what: not a dict of code, clock and corner"
        }
        dict with entry {}
        if {$code ne "sleep" && (![string is integer -strict $code] || $code < 0)} {
            error "$what: code '$code' is neither a vector code nor the word sleep"
        }
        if {$clock ni {0 1}} {
            error "$what: clock '$clock' is not 0 or 1"
        }
        if {$code eq "sleep" && $clock ne "1"} {
            error "$what: code sleep takes the sleep state, which holds the clock high"
        }
        if {![dict exists $corners $corner]} {
            error "$what: no corner $corner in the limits"
        }
    }
    return $ops
}

# Vectors

proc blockop::bit_count {setup} {
    return [llength [concat {*}[dict values [dict get $setup data]]]]
}

# Distinct codes from Tcl's own generator, so a fixed seed always gives the same list
proc blockop::random_codes {seed count bits} {
    if {$count > (1 << $bits)} {
        error "$count distinct codes asked of $bits bits"
    }
    expr {srand($seed)}
    set codes {}
    while {[llength $codes] < $count} {
        set code [expr {int(rand() * (1 << $bits))}]
        if {$code ni $codes} {
            lappend codes $code
        }
    }
    return $codes
}

# Vector code of the sleep state in the search's results. An op on this code holds CLK
# high, so a sleep state with the clock low is refused.
proc blockop::sleep_code {path} {
    set text [ks::load_dict $path "sleep search results"]
    if {[catch {dict get $text sleep code} code] || [catch {dict get $text sleep clock} clock]} {
        error "sleep search results $path: no sleep code and clock"
    }
    if {$clock ne "1"} {
        error "sleep search results $path: the sleep state has the clock at '$clock', and the sleep ops hold it high"
    }
    if {![string is integer -strict $code] || $code < 0} {
        error "sleep search results $path: sleep code '$code' is not a vector code"
    }
    return $code
}

proc blockop::names {setup} {
    set names sleep
    for {set index 1} {$index <= [dict get $setup params block_vectors]} {incr index} {
        lappend names r$index
    }
    return [concat $names [dict keys [dict get $setup extra]]]
}

# Code, clock level and corner of one op. The sleep op and the random ones hold CLK
# high at block_corner, and the sleep code comes from the search's results.
proc blockop::plan {setup search name} {
    set params [dict get $setup params]
    set plan [dict create clock 1 corner [dict get $params block_corner]]
    if {$name eq "sleep"} {
        dict set plan code sleep
    } elseif {[regexp {^r([1-9][0-9]*)$} $name -> index] && $index <= [dict get $params block_vectors]} {
        set codes [blockop::random_codes [dict get $params block_seed] [dict get $params block_vectors] [blockop::bit_count $setup]]
        dict set plan code [lindex $codes $index-1]
    } elseif {[dict exists $setup extra $name]} {
        set plan [dict get $setup extra $name]
    } else {
        error "no block op $name (one of [join [blockop::names $setup] {, }])"
    }
    if {[dict get $plan code] eq "sleep"} {
        dict set plan code [blockop::sleep_code $search]
    }
    if {[dict get $plan code] >= (1 << [blockop::bit_count $setup])} {
        error "vector code [dict get $plan code] of op $name has more than [blockop::bit_count $setup] bits"
    }
    return $plan
}

# Deck

proc blockop::net_name {net} {
    switch -- $net {
        1'b0 { return vgnd }
        1'b1 { return vpwr }
    }
    return [string tolower [regsub -all {\[([0-9]+)\]} $net {_\1}]]
}

# Ports of the one subckt of an extracted netlist, and the nodes its devices and wiring use
proc blockop::read_subckt {path cell} {
    set text [ks::read_text $path "extracted netlist of $cell"]
    set ports {}
    set nodes {}
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} continue
        if {$first eq ".subckt"} {
            if {[lindex $words 1] ne $cell} {
                error "extracted netlist $path: subckt [lindex $words 1], not $cell"
            }
            set ports [lrange $words 2 end]
            incr count
            continue
        }
        switch -- [string index $first 0] {
            x { set terminals [lrange $words 1 4] }
            r - c { set terminals [lrange $words 1 2] }
            default { set terminals {} }
        }
        foreach node $terminals {
            dict set nodes [string tolower $node] 1
        }
    }
    if {$count != 1} {
        error "extracted netlist $path: $count subckts, not one"
    }
    return [list $ports $nodes]
}

# Every block net under its SPICE name. Two nets on one name, or a net on a supply's
# name, would short them in the deck.
proc blockop::spice_nets {block} {
    set nets [dict create]
    dict for {port entry} [dict get $block ports] {
        foreach bit [dict get $entry bits] {
            dict set nets $bit 1
        }
    }
    foreach net [dict get $block wires] {
        dict set nets $net 1
    }
    foreach instance [dict get $block instances] {
        foreach net [dict values [lindex $instance 2]] {
            dict set nets $net 1
        }
    }
    set names [dict create]
    set taken {vgnd 1'b0 vpwr 1'b1 0 {}}
    foreach net [dict keys $nets] {
        set name [blockop::net_name $net]
        if {[dict exists $taken $name] && [dict get $taken $name] ne $net} {
            error "nets $net and [dict get $taken $name] both become $name in SPICE"
        }
        dict set taken $name $net
        dict set names $net $name
    }
    return $names
}

proc blockop::domino_output {table} {
    lassign [ks::cell_pins $table] inputs outputs
    if {[llength $outputs] != 1} {
        error "domino cell [dict get $table name] has outputs {$outputs}, not one"
    }
    return [lindex $outputs 0]
}

# One operating point of the block at the code, clock level and corner of its plan.
# Every domino X and Y gets a nodeset at its logic level (Y the function, X its
# complement), because without them ngspice lands on the discharged branch of a false
# domino cell in most random vectors, and X alone is not enough at ss.
proc blockop::deck {setup plan pdk_root} {
    set code [dict get $plan code]
    set clock [dict get $plan clock]
    set corner [dict get $setup corners [dict get $plan corner]]
    set vdd [dict get $corner vdd]
    set block [dict get $setup block]
    set tables [dict get $setup tables]
    set data [dict get $setup data]
    set levels [dict get [sleep::evaluate $block $tables [dict get $setup ordered] $code $clock] nets]
    set names [blockop::spice_nets $block]

    set phase [expr {$clock ? "high" : "low"}]
    set lines [list "* [dict get $block module] at [dict get $corner name], CLK $phase, [sleep::vector_text $data $code]"]
    lappend lines {*}[ks::model_lines $pdk_root [dict get $corner process]] ".temp [dict get $corner temp]"
    lappend lines ".option [concat [dict get $setup options] abstol=$::ks::leak_abstol]"

    # cells
    set subckts [dict create]
    foreach instance [dict get $block instances] {
        set cell [lindex $instance 1]
        if {[dict exists $subckts $cell]} continue
        set path [file normalize [string map [list {{cell}} $cell] [dict get $setup extracted]]]
        dict set subckts $cell [blockop::read_subckt $path $cell]
        lappend lines ".include \"$path\""
    }

    # instances, and the nodesets of the domino ones
    set nodesets {}
    foreach instance [dict get $block instances] {
        lassign $instance name cell pins
        lassign [dict get $subckts $cell] ports nodes
        set open [dict create]
        dict for {pin net} $pins {
            dict set open [string toupper $pin] $net
        }
        set connected {}
        foreach port $ports {
            set key [string toupper $port]
            if {$key in [ks::supply_pins]} {
                lappend connected [string tolower $key]
            } elseif {[dict exists $open $key]} {
                lappend connected [dict get $names [dict get $open $key]]
                dict unset open $key
            } else {
                error "instance $name: port $port of the extracted $cell is not connected"
            }
        }
        if {[dict size $open] > 0} {
            error "instance $name: the extracted $cell has no port [join [dict keys $open] {, }]"
        }
        set spice_name x[string tolower $name]
        lappend lines "$spice_name [join $connected] $cell"

        set table [dict get $tables $cell]
        if {![sleep::is_domino $table]} continue
        set dynamic [string tolower [ks::dynamic_node $table]]
        if {![dict exists $nodes $dynamic]} {
            error "extracted netlist of $cell: no node $dynamic, the dynamic node"
        }
        set output [dict get $pins [blockop::domino_output $table]]
        set high [dict get $levels $output]
        lappend nodesets ".nodeset v($spice_name.$dynamic)=[ks::fmt [expr {(1 - $high) * $vdd}]]" \
            ".nodeset v([dict get $names $output])=[ks::fmt [expr {$high * $vdd}]]"
    }
    lappend lines {*}$nodesets

    # supplies and inputs
    lappend lines "v_vgnd vgnd 0 0" "v_vpwr vpwr 0 [ks::fmt $vdd]"
    set values [sleep::vector_values $data $code]
    foreach bit [dict get $block ports [dict get $setup clock] bits] {
        dict set values $bit $clock
    }
    dict for {bit value} $values {
        set net [dict get $names $bit]
        lappend lines "v_$net $net 0 [ks::fmt [expr {$value * $vdd}]]"
    }

    lappend lines .control "echo KS start" "echo KS vector $code $clock" op \
        "echo KS nodes op" "print all" "echo KS nodes end" \
        "let leak = -i(v_vpwr)" "echo KS leak \$&leak" "echo KS end" quit .endc .end
    return [join $lines \n]
}

proc blockop::write_deck {root name folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set setup [blockop::setup $root]
    set text [blockop::deck $setup [blockop::plan $setup [file join [file dirname $folder] search.tcl] $name] $::env(PDK_ROOT)]
    file delete -force $folder
    file mkdir $folder
    ks::write_spiceinit $folder
    ks::write_text [file join $folder deck.sp] $text
}

# Results

# Code, clock, node voltages and -i(vpwr) of one op's log
proc blockop::read_op {path} {
    set op [dict create]
    foreach words [ks::read_records $path] {
        switch -- [lindex $words 0] {
            vector {
                lassign $words kind code clock
                if {[llength $words] != 3 || ![string is integer -strict $code] || $clock ni {0 1}} {
                    error "ngspice output $path: vector record 'KS [join $words]' is garbled"
                }
                dict set op code $code
                dict set op clock $clock
            }
            leak {
                if {[llength $words] != 2} {
                    error "ngspice output $path: leakage record 'KS [join $words]' is garbled"
                }
                dict set op leak [sleep::checked [lindex $words 1] "ngspice output $path: block supply current"]
            }
            nodes {}
            default {
                error "ngspice output $path: unknown record 'KS [join $words]'"
            }
        }
    }
    foreach {key record} {code vector leak leakage} {
        if {![dict exists $op $key]} {
            error "ngspice output $path: no $record record"
        }
    }
    if {[catch {ks::read_nodes $path} blocks]} {
        regsub {^ngspice output( \S+)?: } $blocks {} blocks
        error "ngspice output $path: $blocks"
    }
    if {[dict keys $blocks] ne "op"} {
        error "ngspice output $path: node blocks {[dict keys $blocks]}, not one for the op"
    }
    set nodes [dict create]
    dict for {node text} [dict get $blocks op] {
        dict set nodes $node [sleep::checked $text "ngspice output $path: voltage of $node"]
    }
    dict set op nodes $nodes
    return $op
}

# Difference of the simulated block leakage from the Liberty sum, in percent
proc blockop::compare {simulated sum percent what} {
    if {$sum <= 0} {
        error "$what: the Liberty sum is $sum nW"
    }
    set difference [expr {($simulated - $sum) / $sum * 100.0}]
    if {abs($difference) > $percent} {
        error "$what: simulated block leakage [format %.4g $simulated] nW is [format %+.2f $difference]% off the Liberty sum [format %.4g $sum] nW, past $percent%"
    }
    return $difference
}

# One op against its plan: every domino X and every instance output at its logic
# level, no node past a rail, then the leakage against the Liberty sum of its corner
proc blockop::check_op {setup name plan op} {
    dict with plan {}
    set share $::ks::state_share
    set margin $::ks::rail_margin
    set vdd [dict get $setup corners $corner vdd]
    set block [dict get $setup block]
    set tables [dict get $setup tables]
    set vector [sleep::vector_text [dict get $setup data] $code]
    set what "op $name ($vector)"
    if {[dict get $op code] != $code || [dict get $op clock] != $clock} {
        error "$what: the log is of code [dict get $op code] with the clock at [dict get $op clock], not code $code with the clock at $clock"
    }
    set evaluation [sleep::evaluate $block $tables [dict get $setup ordered] $code $clock]
    set levels [dict get $evaluation nets]
    set nodes [dict get $op nodes]
    set names [blockop::spice_nets $block]

    # states
    set misses {}
    set low 0
    set high 0
    foreach instance [dict get $block instances] {
        lassign $instance instance_name cell pins
        set table [dict get $tables $cell]
        set expected {}
        if {[sleep::is_domino $table]} {
            set level [expr {1 - [dict get $levels [dict get $pins [blockop::domino_output $table]]]}]
            lappend expected x[string tolower $instance_name].[string tolower [ks::dynamic_node $table]] $level
            if {$level} {
                incr high
            } else {
                incr low
            }
        }
        lassign [ks::cell_pins $table] inputs outputs
        foreach pin $outputs {
            lappend expected [dict get $names [dict get $pins $pin]] [dict get $levels [dict get $pins $pin]]
        }
        foreach {node level} $expected {
            if {![dict exists $nodes $node]} {
                lappend misses "$instance_name ($cell): no voltage for $node"
                continue
            }
            set value [dict get $nodes $node]
            if {abs($value - $level * $vdd) > $share * $vdd} {
                lappend misses "$instance_name ($cell): $node solved at [format %.4g $value] V, not within [format %.3g [expr {$share * $vdd}]] V of level $level"
            }
        }
    }
    dict for {node value} $nodes {
        if {$value < -$margin || $value > $vdd + $margin} {
            lappend misses "$node solved at [format %.6g $value] V, more than [format %.3g $margin] V outside the rails"
        }
    }
    if {[llength $misses] > 0} {
        error "$what: [join $misses {; }]"
    }

    # leakage
    set simulated [expr {[dict get $op leak] * $vdd * 1e9}]
    set leakage [sleep::liberty_leakage [string map [list {{corner}} $corner] [dict get $setup library]] $tables]
    set sum [dict get [sleep::block_leakage $block $tables $leakage $evaluation] total]
    set difference [blockop::compare $simulated $sum [dict get $setup params block_sum_percent] $what]
    return [dict create code $code clock $clock corner $corner vector $vector simulated [format %.6g $simulated] \
        liberty [format %.6g $sum] difference [format %.3f $difference] x_low $low x_high $high]
}

# Every op's log in the folder of OUT, checked, as a dict file for the page
proc blockop::results {root out} {
    set setup [blockop::setup $root]
    set folder [file dirname $out]
    set ops [dict create]
    foreach name [blockop::names $setup] {
        set plan [blockop::plan $setup [file join $folder search.tcl] $name]
        set op [blockop::read_op [file join $folder op_$name ngspice.txt]]
        dict set ops $name [blockop::check_op $setup $name $plan $op]
    }
    set params [dict get $setup params]
    set results [dict create corner [dict get $params block_corner] limit_percent [dict get $params block_sum_percent] \
        seed [dict get $params block_seed] ops $ops]
    sleep::write_dict $out study/sleep/blockop.tcl $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0]/[llength $argv] {
        deck/3 { set script {blockop::write_deck $root {*}[lrange $argv 1 end]} }
        results/2 { set script {blockop::results $root [lindex $argv 1]} }
        default {
            puts stderr "usage: tclsh study/sleep/blockop.tcl deck NAME FOLDER | results OUT"
            exit 2
        }
    }
    if {[catch $script message]} {
        puts stderr "blockop: $message"
        exit 1
    }
}
