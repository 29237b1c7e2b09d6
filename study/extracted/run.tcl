# Extracted domino cells on the assigner's bench: tclsh study/extracted/run.tcl deck BASE | results BASE OUT

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] assign assign.tcl]
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root char extraction.tcl]

namespace eval extracted {
    # Deck position of each netlist; the bench measures variant k as xv<k>
    variable slots {fast schematic 0 mixed schematic 1 fast extracted 2 mixed extracted 3}
}

proc extracted::slot {kind netlist} {
    variable slots
    foreach {slot_kind slot_netlist index} $slots {
        if {$slot_kind eq $kind && $slot_netlist eq $netlist} {
            return $index
        }
    }
    error "no deck slot for the $netlist netlist of the $kind cell"
}

proc extracted::work {root} {
    return [file join $root build study extracted]
}

# The assigner's setup for the fast cell, with both cells as the assigner builds
# them: the fast table itself, and the fast table under the mixed table's Vth
# choices. A mixed table that differs in more than Vth cannot be built this way.
proc extracted::setup {root base} {
    set setup [ks::assign_setup $root ${base}_fast]
    set template [dict get $setup template]
    set table [dict get $setup table]
    set mixed [ks::read_table [file join $root cells ${base}_mixed.tcl] $template]

    set assignment {}
    set codes {}
    foreach part {dynamic inverter} {
        set groups [ks::part_groups $table [dict get $table parts $part]]
        set choice [ks::fast_assignment $mixed $groups]
        lappend codes [ks::variant_code $choice]
        lappend assignment {*}$choice
    }
    set built [ks::apply_assignment $table $assignment]
    if {[lsort [dict keys [dict get $mixed devices]]] ne [lsort [dict keys [dict get $built devices]]]} {
        error "${base}_mixed has other devices than ${base}_fast"
    }
    dict for {device info} [dict get $built devices] {
        foreach key {device d g s b w l group} {
            if {[dict get $mixed devices $device $key] ne [dict get $info $key]} {
                error "${base}_mixed $device: $key is [dict get $mixed devices $device $key], not [dict get $info $key] as the Vth choices of its groups give"
            }
        }
    }

    set fast [ks::apply_assignment $table [concat {*}[lmap part {dynamic inverter} {
        ks::fast_assignment $table [ks::part_groups $table [dict get $table parts $part]]}]]]
    dict set setup cells [dict create fast $fast mixed $built]
    dict set setup code [join $codes /]
    dict set setup base $base
    return $setup
}

# The score run of the assigner's whole-cell decks: {corner blocks}
proc extracted::score_run {setup} {
    set decks [ks::variant_decks cell [dict get $setup corners] [dict get $setup params]]
    foreach {tag corner blocks} $decks {
        if {$tag eq "cell_score"} {
            return [list $corner $blocks]
        }
    }
    error "the assigner has no cell_score run"
}

# A netlist of one subckt: {name ports body}, body being the lines between .subckt and .ends
proc extracted::parse_netlist {text path} {
    set name {}
    set body {}
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> found ports]} {
            if {$name ne ""} {
                error "netlist $path: more than one subckt"
            }
            set name $found
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            if {$name eq "" || $ended} {
                error "netlist $path: .ends without its .subckt"
            }
            set ended 1
            continue
        }
        if {$name eq "" || $ended} {
            error "netlist $path: line outside the subckt: $line"
        }
        lappend body $line
    }
    if {$name eq "" || !$ended} {
        error "netlist $path: no complete subckt"
    }
    return [dict create name $name ports $ports body $body]
}

proc extracted::read_netlist {path} {
    return [extracted::parse_netlist [ks::read_text $path "extracted netlist"] $path]
}

# Net of a node. The RC extraction splits a net into nodes named NET__PIECE.
proc extracted::net_of {node} {
    regsub {__.*$} $node {} net
    return $net
}

# Source and drain area (um2) of every device terminal off the supply rails, where
# junction leakage and capacitance sit
proc extracted::junction_area {netlist} {
    set total 0.0
    set devices 0
    foreach line [dict get $netlist body] {
        if {![regexp -nocase {^x} $line]} continue
        set words [split [regsub -all {\s+} $line " "] " "]
        set values [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                error "netlist [dict get $netlist name]: garbled parameter '$word' in '$line'"
            }
            dict set values [string tolower $key] $value
        }
        foreach terminal {d s} position {1 3} {
            if {![dict exists $values a$terminal]} {
                error "netlist [dict get $netlist name]: no a$terminal in '$line'"
            }
            set area [dict get $values a$terminal]
            if {![string is double -strict $area] || $area < 0} {
                error "netlist [dict get $netlist name]: a$terminal is '$area' in '$line'"
            }
            if {[string toupper [extracted::net_of [lindex $words $position]]] ni {VPWR VGND}} {
                set total [expr {$total + $area}]
            }
        }
        incr devices
    }
    if {$devices == 0} {
        error "netlist [dict get $netlist name]: no device"
    }
    return $total
}

# Wiring capacitance (fF) of every Cw line on a net, either terminal, over every node of
# the net. A net with no Cw line is an error, since every drawn net has some wiring.
proc extracted::wiring {netlist net} {
    set total 0.0
    set count 0
    foreach line [dict get $netlist body] {
        if {![regexp -nocase {^cw} $line]} continue
        if {[llength $line] != 4} {
            error "extracted netlist [dict get $netlist name]: garbled wiring line '$line'"
        }
        lassign $line label first second value
        if {![string is double -strict $value] || $value < 0} {
            error "extracted netlist [dict get $netlist name]: $label is '$value', not a capacitance in F"
        }
        if {[string equal -nocase [extracted::net_of $first] $net] || [string equal -nocase [extracted::net_of $second] $net]} {
            set total [expr {$total + $value * 1e15}]
            incr count
        }
    }
    if {$count == 0} {
        error "extracted netlist [dict get $netlist name]: no wiring capacitance on $net"
    }
    return $total
}

# The bench's subckt of one slot replaced by the extracted cell. The extracted cell
# has one VPWR, which takes the bench's VPWR_D; VPWR_I stays open inside, so its
# source carries no current and the sum of both supplies is the cell's leakage.
proc extracted::swap_subckt {deck name netlist table} {
    set lines [split [string trimright $deck \n] \n]
    set start [lsearch -all -regexp $lines "^\\.subckt $name "]
    set end [lsearch -all -exact $lines ".ends $name"]
    if {[llength $start] != 1 || [llength $end] != 1 || $end < $start} {
        error "deck: no single subckt $name to replace"
    }
    set bench_ports [lrange [lindex $lines $start] 2 end]
    set inner [lsearch -all -inline -not -regexp $bench_ports {^VPWR_[DI]$}]
    set ports [dict get $netlist ports]
    if {[llength $bench_ports] != [llength $inner] + 2} {
        error "deck: subckt $name has no VPWR_D and VPWR_I"
    }
    if {[lsort [string toupper $ports]] ne [lsort [string toupper [concat $inner VPWR]]]
            || [lsort [string toupper $ports]] ne [lsort [string toupper [dict get $table ports]]]} {
        error "extracted netlist [dict get $netlist name]: ports [join $ports] are not the bench's [join $inner] and VPWR"
    }
    set dynamic 0
    foreach line [dict get $netlist body] {
        if {[regexp -nocase {^x} $line] && [lsearch -nocase [lrange $line 1 4] x] >= 0} {
            set dynamic 1
        }
    }
    if {!$dynamic} {
        error "extracted netlist [dict get $netlist name]: no device on the dynamic node x"
    }

    set header [list .subckt $name {*}[lmap port $bench_ports {expr {$port eq "VPWR_D" ? "VPWR" : $port}}]]
    set replaced [list "* [dict get $netlist name] as extracted, its VPWR on the bench's VPWR_D" [join $header]]
    lappend replaced {*}[dict get $netlist body] ".ends $name"
    return [join [lreplace $lines [lindex $start 0] [lindex $end 0] {*}$replaced] \n]
}

proc extracted::deck {root base} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set setup [extracted::setup $root $base]
    lassign [extracted::score_run $setup] corner blocks
    set work [extracted::work $root]
    set cells [dict get $setup cells]
    set variants [list [dict get $cells fast] [dict get $cells mixed] [dict get $cells fast] [dict get $cells mixed]]
    ks::write_run_decks $work [list $base $corner $blocks] [dict get $setup template] $variants \
        [dict get $setup params] [dict get $setup options]

    set path [file join $work $base deck.sp]
    set deck [ks::read_text $path deck]
    foreach kind {fast mixed} {
        set netlist [extracted::read_netlist [file join $root build extracted ${base}_$kind.spice]]
        set deck [extracted::swap_subckt $deck cell_[extracted::slot $kind extracted] $netlist [dict get $cells $kind]]
    }
    ks::write_text $path $deck
}

# Every variant of the deck has every evaluate arc once and every leakage state once
# in each clock phase, so a log of another deck or a cut one cannot pass
proc extracted::check_records {records table count} {
    foreach kind {arc leak} {
        if {![dict exists $records $kind]} {
            error "ngspice output: no $kind records"
        }
    }
    set arcs [lsort [lmap arc [ks::evaluate_arcs $table 0] {dict get $arc name}]]
    set states [lsort [lmap state [ks::vectors [ks::data_pins $table]] {ks::state_code $state}]]
    for {set index 0} {$index < $count} {incr index} {
        set found [lsort [lmap record [ks::variant_records $records arc $index 1] {lindex $record 0}]]
        if {$found ne $arcs} {
            error "ngspice output: variant $index has arcs [join $found {, }], not [join $arcs {, }]"
        }
        foreach phase {0 1} {
            set found {}
            foreach record [ks::variant_records $records leak $index 2] {
                if {[lindex $record 0] eq $phase} {
                    lappend found [lindex $record 1]
                }
            }
            if {[lsort $found] ne $states} {
                error "ngspice output: variant $index has leakage states [join [lsort $found] {, }] in clock phase $phase, not [join $states {, }]"
            }
        }
    }
    foreach kind [dict keys $records] {
        set position [dict get {arc 1 leak 2 share 0 precharge 0 hold 1 evaluate 3} $kind]
        foreach record [dict get $records $kind] {
            set index [lindex $record $position]
            if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
                error "ngspice output: $kind record for variant '$index', not one of 0 to [expr {$count - 1}]"
            }
        }
    }
}

# Figures of one variant: its worst evaluate arc, every arc split at X, and leakage
proc extracted::figures {records index vdd} {
    set arcs [ks::arc_delays $records $index]
    set picks {}
    dict for {name pair} $arcs {
        lassign $pair dynamic inverter
        if {$dynamic eq "none" || $inverter eq "none"} {
            error "ngspice output: arc $name of variant $index never switches"
        }
        lappend picks [list $name evaluate [expr {$dynamic + $inverter}]]
    }
    lassign [ks::critical_arc $picks] arc delay
    set leakage [ks::leakage_means $records $index $vdd]
    return [dict create arc $arc delay $delay arcs $arcs \
        leakage [tcl::mathop::+ {*}[dict get $leakage mean]] \
        clk_low [tcl::mathop::+ {*}[dict get $leakage phase0]] \
        clk_high [tcl::mathop::+ {*}[dict get $leakage phase1]]]
}

# Results of the run from its log and the extracted netlists
proc extracted::collect {setup log netlists} {
    set params [dict get $setup params]
    lassign [extracted::score_run $setup] corner
    set records [ks::read_assign_log $log]
    set table [dict get $setup cells fast]
    extracted::check_records $records $table 4

    set base [dict get $setup base]
    set results [dict create cell $base code [dict get $setup code] corner [dict get $corner name] \
        load_ff [dict get $params load_ff] slew_ns [dict get $params slew_ns] \
        penalty_percent [dict get $params penalty_percent]]
    foreach kind {fast mixed} {
        dict set results cells $kind name ${base}_$kind
        foreach netlist {schematic extracted} {
            dict set results cells $kind $netlist \
                [extracted::figures $records [extracted::slot $kind $netlist] [dict get $corner vdd]]
        }
        set cell [dict get $setup cells $kind]
        set schematic [extracted::parse_netlist \
            [ks::variant_subckt [dict get $setup template] $cell ${base}_$kind [dict get $cell ports]] "of ${base}_$kind"]
        dict set results cells $kind schematic junction [extracted::junction_area $schematic]
        set netlist [dict get $netlists $kind]
        dict set results cells $kind extracted junction [extracted::junction_area $netlist]
        dict set results cells $kind extracted wiring_x [extracted::wiring $netlist x]
        dict set results cells $kind extracted wiring_y [extracted::wiring $netlist [ks::output_pin $table]]
    }
    foreach netlist {schematic extracted} {
        dict set results penalty $netlist [ks::extraction_penalty \
            [dict get $results cells fast $netlist delay] [dict get $results cells mixed $netlist delay]]
    }
    ks::check_extraction $results
    return $results
}

proc extracted::results {root base out} {
    set setup [extracted::setup $root $base]
    set netlists [dict create]
    foreach kind {fast mixed} {
        dict set netlists $kind [extracted::read_netlist [file join $root build extracted ${base}_$kind.spice]]
    }
    set results [extracted::collect $setup [file join [extracted::work $root] $base ngspice.txt] $netlists]
    set lines [list "# Generated by study/extracted/run.tcl from build/study/extracted/$base; do not edit" "dict create \\"]
    dict for {key value} $results {
        lappend lines "    $key [list $value] \\"
    }
    lset lines end [string range [lindex $lines end] 0 end-2]
    ks::write_text $out [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh study/extracted/run.tcl deck BASE | results BASE OUT"
    switch -- [lindex $argv 0]/[llength $argv] {
        deck/2 { set script {extracted::deck $root [lindex $argv 1]} }
        results/3 { set script {extracted::results $root {*}[lrange $argv 1 end]} }
        default {
            puts stderr $usage
            exit 2
        }
    }
    if {[catch $script message]} {
        puts stderr "extracted: $message"
        exit 1
    }
}
