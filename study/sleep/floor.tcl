# Domino floor of the sleep study: tclsh study/sleep/floor.tcl deck tt|ss FOLDER | results TT_LOG SS_LOG OUT

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root gen table.tcl]
foreach part {corners plan deck measure switch libread} {
    source [file join $root char $part.tcl]
}
source [file join $root assign bench.tcl]
source [file join $here block.tcl]

namespace eval floor {
    variable fields {id igidl igisl isub ibd ibs igs igd igb igcs igcd vgs vds vbs}
}

# Settings and tables

# The floor's own settings, checked: cells, trial, the sum and tie spreads in percent
# and the lengths of the sweep
proc floor::settings {params} {
    foreach key {floor_corner trial_corner hand_sum_percent floor_cells floor_trial floor_sum_percent
            floor_tie_percent floor_sweep_l} {
        if {![dict exists $params $key]} {
            error "sleep study settings: no $key"
        }
    }
    foreach key {hand_sum_percent floor_sum_percent floor_tie_percent} {
        sleep::checked [dict get $params $key] "sleep study settings: $key"
    }
    set trial [dict get $params floor_trial]
    if {[catch {lsort [dict keys $trial]} keys] || $keys ne {cell device key value}} {
        error "sleep study settings: floor_trial is not a dict of cell, device, key and value"
    }
    sleep::checked [dict get $trial value] "sleep study settings: floor_trial value"
    set lengths [dict get $params floor_sweep_l]
    foreach l $lengths {
        if {!([sleep::checked $l "sleep study settings: floor_sweep_l"] > 0)} {
            error "sleep study settings: floor_sweep_l holds $l, not a length"
        }
    }
    if {[llength $lengths] == 0 || [llength [lsort -unique -real $lengths]] != [llength $lengths]} {
        error "sleep study settings: floor_sweep_l {$lengths} is empty or repeats a length"
    }
    if {[llength [dict get $params floor_cells]] == 0} {
        error "sleep study settings: floor_cells is empty"
    }
    return [dict create cells [dict get $params floor_cells] trial $trial sum_percent [dict get $params floor_sum_percent] \
        tie_percent [dict get $params floor_tie_percent] sweep_l $lengths]
}

proc floor::setup {root} {
    set params [ks::load_dict [file join $root study sleep params.tcl] "sleep study settings"]
    set corners [ks::read_corners [file join $root signoff keeperslice.limits.toml]]
    set settings [floor::settings $params]
    set setup [dict merge [dict create params $params \
        bench [ks::load_dict [file join $root assign params.tcl] "assigner settings"] \
        options [ks::read_spice_options [file join $root signoff keeperslice.toml]]] \
        [dict remove $settings cells trial]]
    foreach key {floor_corner trial_corner} {
        set name [dict get $params $key]
        if {![dict exists $corners $name]} {
            error "sleep study settings: $key $name is no corner of the limits"
        }
        dict set setup $key [dict get $corners $name]
    }

    set template [ks::read_template [file join $root template ks12t.tcl]]
    set index 0
    foreach cell [dict get $settings cells] {
        set table [ks::read_table [file join $root cells $cell.tcl] $template]
        set path [file join $root schematics $cell.spice]
        floor::check_netlist $table [ks::read_text $path "schematic netlist"] $path
        dict set setup slots c$index [dict create table $table include $path]
        incr index
    }

    # Trial copy of one cell, written into the deck. The trial is fixed when the deck is
    # written, so the results fail unless the device it changes is the one that carries
    # the trial cell's floor. The generator draws only the l that it lists for each
    # model, so a trial on l is a schematic figure only.
    set trial [dict get $settings trial]
    set cell [dict get $trial cell]
    set device [dict get $trial device]
    set key [dict get $trial key]
    set base [floor::slot_of $setup $cell]
    set table [dict get $setup slots $base table]
    if {![dict exists $table devices $device]} {
        error "trial: $cell has no device $device"
    }
    dict set table name ${cell}_trial
    dict set table devices $device $key [dict get $trial value]
    set text [floor::trial_netlist [ks::read_text [dict get $setup slots $base include] "schematic netlist"] \
        $cell $device $key [dict get $trial value]]
    floor::check_netlist $table $text "trial netlist"
    dict set setup slots t0 [dict create table $table text $text]
    dict set setup trial [dict merge $trial [dict create slot t0 base $base \
        from [dict get $setup slots $base table devices $device $key]]]
    return $setup
}

proc floor::slot_of {setup cell} {
    dict for {slot entry} [dict get $setup slots] {
        if {[dict get $entry table name] eq $cell} {
            return $slot
        }
    }
    error "no slot holds $cell"
}

# Device lines of a schematic netlist: name -> {d g s b device w l}
proc floor::netlist_devices {text path} {
    set name ""
    set ports {}
    set devices [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*" || [string match -nocase .ends* $line]} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} continue
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x(\w+)$} [lindex $words 0] -> device] || [llength $words] != 8} {
            error "$path: cannot read '$line'"
        }
        set entry [lmap net [lrange $words 1 4] {string toupper $net}]
        lappend entry [lindex $words 5]
        foreach word [lrange $words 6 7] key {w l} {
            if {![regexp -nocase "^$key=(\\S+)\$" $word -> value]} {
                error "$path: no $key in '$line'"
            }
            lappend entry [sleep::checked $value "$key of $device in $path"]
        }
        set device [string toupper $device]
        if {[dict exists $devices $device]} {
            error "$path: device $device appears twice"
        }
        dict set devices $device $entry
    }
    return [list $name [string toupper [join $ports]] $devices]
}

# The netlist must draw exactly the table's devices, so that the device names that
# we probe and the rows that we report are the same ones
proc floor::check_netlist {table text path} {
    lassign [floor::netlist_devices $text $path] name ports devices
    set cell [dict get $table name]
    if {$name ne $cell} {
        error "$path: subckt '$name', not $cell"
    }
    if {$ports ne [string toupper [dict get $table ports]]} {
        error "$path: ports $ports, not [dict get $table ports] as the table of $cell has them"
    }
    if {[lsort [dict keys $devices]] ne [lsort [dict keys [dict get $table devices]]]} {
        error "$path: devices [join [lsort [dict keys $devices]]], not those of the table of $cell"
    }
    dict for {device entry} [dict get $table devices] {
        lassign [dict get $devices $device] d g s b model w l
        foreach key {d g s b device} found [list $d $g $s $b $model] {
            if {$found ne [dict get $entry $key]} {
                error "$path: $device has $key $found, the table of $cell [dict get $entry $key]"
            }
        }
        foreach key {w l} found [list $w $l] {
            if {abs($found - [dict get $entry $key]) > 1e-9} {
                error "$path: $device has $key $found, the table of $cell [dict get $entry $key]"
            }
        }
    }
}

# One device line changed and the subckt renamed ${cell}_trial
proc floor::trial_netlist {text cell device key value} {
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            regsub -nocase "^(\\.subckt\\s+)$cell" $line "\\1${cell}_trial" line
        } elseif {[regexp -nocase "^x$device\\s" $line]} {
            incr changed [regsub -nocase "(\\s$key=)\\S+" $line "\\1$value" line]
        }
        lappend lines $line
    }
    if {$changed != 1} {
        error "trial: $key of $device in $cell changed on $changed lines, not one"
    }
    return [join $lines \n]
}

# Every input high: CLK high and the function true, so X is discharged and Y high
proc floor::sleep_state {table} {
    set state {}
    foreach pin [lindex [ks::cell_pins $table] 0] {
        lappend state $pin 1
    }
    return $state
}

# X and Y of one slot at the levels of a state, named as the deck names them
proc floor::levels {table state vdd slot} {
    set levels [dict create]
    dict for {node level} [ks::state_levels $table $state $vdd] {
        if {[string match xdut.* $node]} {
            set node x$slot.[string range $node 5 end]
        } else {
            set node ${slot}_$node
        }
        dict set levels $node $level
    }
    return $levels
}

# One off device alone, gate and body at its source and the drain VDD away
proc floor::lone {net info l} {
    set size "w=[dict get $info w] l=$l"
    if {[dict get $info type] eq "n"} {
        return [list "x$net $net 0 0 0 [dict get $info device] $size" "v_$net $net 0 {vdd}"]
    }
    return [list "x$net $net hand_vdd hand_vdd hand_vdd [dict get $info device] $size" "v_$net $net 0 0"]
}

proc floor::vector {slot device model field} {
    return "@m.x$slot.x[string tolower $device].m$model\[$field\]"
}

# Decks

proc floor::header {setup corner title} {
    set lines [list "* $title at [dict get $corner name]"]
    lappend lines {*}[ks::model_lines $::env(PDK_ROOT) [dict get $corner process]]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    if {[dict get $setup options] ne ""} {
        lappend lines ".option [dict get $setup options]"
    }
    return $lines
}

# Subckt of a slot, from its schematic file or written out for the trial
proc floor::subckt {entry} {
    if {[dict exists $entry include]} {
        return ".include \"[dict get $entry include]\""
    }
    return [dict get $entry text]
}

proc floor::instance {slot table shared} {
    lassign [ks::cell_pins $table] inputs outputs
    set nets {}
    foreach port [dict get $table ports] {
        set pin [string tolower $port]
        if {$port eq "VGND"} {
            lappend nets 0
        } elseif {$port eq "VPWR" || $port in $outputs || !$shared} {
            lappend nets ${slot}_$pin
        } else {
            lappend nets $pin
        }
    }
    return "x$slot [join $nets] [dict get $table name]"
}

# Sleep state of every cell at the floor corner, then every state of the trial cell
# with and without the change. Every operating point sets nodesets on X and Y.
proc floor::tt_deck {setup} {
    variable fields
    set corner [dict get $setup floor_corner]
    set vdd [dict get $corner vdd]
    set slots [dict get $setup slots]
    set lines [floor::header $setup $corner "domino floor"]
    dict for {slot entry} $slots {
        set table [dict get $entry table]
        lappend lines [floor::subckt $entry] [floor::instance $slot $table 0] "v_${slot}_vpwr ${slot}_vpwr 0 {vdd}"
        set params {}
        foreach pin [lindex [ks::cell_pins $table] 0] {
            set net ${slot}_[string tolower $pin]
            lappend lines "v_$net $net 0 {in_$net}"
            lappend params in_$net=$vdd
        }
        lappend lines ".param [join $params] lv_${slot}_x=0 lv_${slot}_y=$vdd"
        lappend lines ".nodeset v(x$slot.[string tolower [ks::dynamic_node $table]])={lv_${slot}_x} v(${slot}_y)={lv_${slot}_y}"
    }

    # standalone off devices
    lappend lines "v_hand hand_vdd 0 {vdd}"
    set hands {}
    dict for {slot entry} $slots {
        set table [dict get $entry table]
        foreach device [dict get [ks::solve_switches $table [floor::sleep_state $table]] off] {
            set net h_${slot}_[string tolower $device]
            set info [dict get $table devices $device]
            lappend lines {*}[floor::lone $net $info [dict get $info l]]
            lappend hands $slot $device $net
        }
    }

    # The trial device alone at each length of the sweep. Its GIDL follows the model's
    # length bins rather than l itself, and the sweep shows which bin gives the trial
    # its saving.
    set trial [dict get $setup trial]
    set lone [dict get $slots [dict get $trial base] table devices [dict get $trial device]]
    set sweep {}
    set index 0
    foreach l [dict get $setup sweep_l] {
        lappend lines {*}[floor::lone s$index $lone $l]
        lappend sweep $l s$index
        incr index
    }

    # floor, then the trial cell's states
    set ops [list floor {}]
    set index 0
    foreach state [ks::vectors [lindex [ks::cell_pins [dict get $slots [dict get $trial slot] table]] 0]] {
        lappend ops s$index [dict create [dict get $trial base] $state [dict get $trial slot] $state]
        incr index
    }
    lappend lines .control "echo KS start"
    foreach {tag states} $ops {
        dict for {slot entry} $slots {
            set table [dict get $entry table]
            set state [floor::sleep_state $table]
            if {[dict exists $states $slot]} {
                set state [dict get $states $slot]
            }
            foreach {pin value} $state {
                lappend lines "alterparam in_${slot}_[string tolower $pin]=[ks::fmt [expr {$value * $vdd}]]"
            }
            dict for {node level} [floor::levels $table $state $vdd $slot] {
                set which [expr {[string match x* $node] ? "x" : "y"}]
                lappend lines "alterparam lv_${slot}_$which=[ks::fmt $level]"
            }
        }
        lappend lines reset "option abstol=$::ks::leak_abstol" op \
            "echo KS nodes $tag" "print all" "echo KS nodes end"
        dict for {slot entry} $slots {
            set names [list v_${slot}_vpwr]
            foreach pin [lindex [ks::cell_pins [dict get $entry table]] 0] {
                lappend names v_${slot}_[string tolower $pin]
            }
            set echo "echo KS supply $tag $slot"
            set index 0
            foreach name $names {
                lappend lines "let q$index = i($name)"
                append echo " \$&q$index"
                incr index
            }
            lappend lines $echo
        }
        if {$tag ne "floor"} continue
        dict for {slot entry} $slots {
            dict for {device info} [dict get $entry table devices] {
                set echo "echo KS device $slot $device"
                foreach field $fields {
                    append echo " \$&[floor::vector $slot $device [dict get $info device] $field]"
                }
                lappend lines $echo
            }
        }
        foreach {slot device net} $hands {
            lappend lines "let h = i(v_$net)" "echo KS hand $slot $device \$&h"
        }
        foreach {l net} $sweep {
            lappend lines "let g = @m.x$net.m[dict get $lone device]\[igidl\]" "let h = i(v_$net)" \
                "echo KS sweep [dict get $trial device] $l \$&g \$&h"
        }
    }
    lappend lines "echo KS end" quit .endc .end
    return [join $lines \n]
}

# The trial cell with and without the change side by side at the trial corner, on
# the assigner's precharge sequence: CLK rises with every data input high, which
# times the evaluate arc, and then falls, which times the precharge arc
proc floor::ss_deck {setup} {
    set corner [dict get $setup trial_corner]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set bench [dict get $setup bench]
    set trial [dict get $setup trial]
    set pair [list [dict get $trial base] [dict get $trial slot]]
    set lines [floor::header $setup $corner "domino floor trial"]
    set tables {}
    foreach slot $pair {
        set entry [dict get $setup slots $slot]
        set table [dict get $entry table]
        lappend tables $table
        lappend lines [floor::subckt $entry] [floor::instance $slot $table 1] "v_${slot}_vpwr ${slot}_vpwr 0 {vdd}" \
            "c_${slot}_y ${slot}_y 0 [dict get $bench load_ff]f"
    }
    set table [lindex $tables 0]
    set arc [ks::precharge_arc $table [dict get $bench edge_ns]]
    set pins [concat [ks::data_pins $table] [list [ks::clock_pin $table]]]
    set pwls [ks::sequence_pwls $pins [dict get $arc initial] [dict get $arc events] $vdd \
        [expr {[dict get $bench slew_ns] / $::ks::ramp_share}]]
    dict for {pin pwl} $pwls {
        set net [string tolower $pin]
        lappend lines "v_$net $net 0 pwl([join $pwl])"
    }
    foreach slot $pair table $tables {
        set nodesets {}
        dict for {node level} [floor::levels $table [dict get $arc initial] $vdd $slot] {
            lappend nodesets "v($node)=[ks::fmt $level]"
        }
        lappend lines ".nodeset [join $nodesets]"
    }

    set edge [expr {[dict get $arc edge] * 1e-9}]
    set step [expr {[dict get $bench step_ps] * 1e-12}]
    set stop [expr {$edge + 1.5 * [dict get $bench tail_ns] * 1e-9}]
    set clock [string tolower [ks::clock_pin $table]]
    lappend lines .control "echo KS start" "tran [ks::fmt [expr {$step / 2}]] [ks::fmt $stop] 0 [ks::fmt $step]"
    foreach slot $pair {
        lappend lines "meas tran e_$slot trig v($clock) val=[ks::fmt $half] rise=1 targ v(${slot}_y) val=[ks::fmt $half] rise=1" \
            "meas tran p_$slot trig v($clock) val=[ks::fmt $half] fall=1 targ v(${slot}_y) val=[ks::fmt $half] fall=1 td=[ks::fmt [expr {$edge - 0.1e-9}]]" \
            "echo KS arc evaluate $slot \$&e_$slot" "echo KS arc precharge $slot \$&p_$slot"
    }
    lappend lines "echo KS end" quit .endc .end
    return [join $lines \n]
}

proc floor::deck {root tag folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set setup [floor::setup $root]
    switch -- $tag {
        tt { set text [floor::tt_deck $setup] }
        ss { set text [floor::ss_deck $setup] }
        default { error "deck $tag: not tt or ss" }
    }
    file mkdir $folder
    ks::write_spiceinit $folder
    ks::write_text [file join $folder deck.sp] $text
}

# Logs

# Records by kind and key, and the node blocks. A record twice, a field that is not a
# number or a kind we do not write stops the read.
proc floor::read_log {path} {
    variable fields
    set counts [dict create supply 0 device [llength $fields] hand 1 arc 1 sweep 2]
    set log [dict create nodes [ks::read_nodes $path] supply {} device {} hand {} arc {} sweep {}]
    foreach words [ks::read_records $path] {
        set kind [lindex $words 0]
        if {$kind eq "nodes"} continue
        set text "'KS [join $words]'"
        if {![dict exists $counts $kind]} {
            error "ngspice output $path: unknown record $text"
        }
        set key [lrange $words 1 2]
        set values [lrange $words 3 end]
        set count [dict get $counts $kind]
        if {[llength $key] != 2 || [llength $values] == 0 || ($count > 0 && [llength $values] != $count)} {
            error "ngspice output $path: record $text is garbled"
        }
        if {[dict exists $log $kind $key]} {
            error "ngspice output $path: record $kind [join $key] appears twice"
        }
        dict set log $kind $key [lmap value $values {sleep::checked $value "ngspice output $path: a field of $text"}]
    }
    return $log
}

proc floor::record {log kind key} {
    if {![dict exists $log $kind $key]} {
        error "ngspice output: no $kind record for [join $key]"
    }
    return [dict get $log $kind $key]
}

# X and Y of one slot against its state, and every node of the operating point within
# the rails. A solution on the wrong branch fails, naming cell, state and node.
proc floor::check_levels {log tag slot table state vdd} {
    set where "[dict get $table name] in operating point $tag ([ks::state_text $state])"
    if {![dict exists $log nodes $tag]} {
        error "$where: no node voltages in the ngspice output"
    }
    set nodes [dict get $log nodes $tag]
    set solved {}
    dict for {node level} [floor::levels $table $state $vdd $slot] {
        if {![dict exists $nodes $node]} {
            error "$where: no voltage for $node"
        }
        set value [dict get $nodes $node]
        if {!(abs($value - $level) <= $::ks::state_share * $vdd)} {
            error "$where: $node solved at [format %.4g $value] V, not within [format %.3g [expr {$::ks::state_share * $vdd}]] V of [format %.3g $level] V"
        }
        lappend solved $value
    }
    dict for {node value} $nodes {
        if {!($value >= -$::ks::rail_margin && $value <= $vdd + $::ks::rail_margin)} {
            error "operating point $tag: $node solved at [format %.6g $value] V, outside the rails"
        }
    }
    return $solved
}

# Supply and input power (pW) of one slot; an input at 0 V delivers nothing
proc floor::supply {log tag slot table state vdd} {
    set values [floor::record $log supply [list $tag $slot]]
    set inputs [lindex [ks::cell_pins $table] 0]
    if {[llength $values] != [llength $inputs] + 1} {
        error "ngspice output: supply record $tag $slot has [llength $values] currents, not [expr {[llength $inputs] + 1}]"
    }
    set pins 0.0
    foreach pin $inputs current [lrange $values 1 end] {
        set pins [expr {$pins - [dict get $state $pin] * $vdd * $current * 1e12}]
    }
    return [list [expr {-[lindex $values 0] * $vdd * 1e12}] $pins]
}

# Power (W) of each term of one BSIM4 device from its operating-point values, all
# in the n-channel frame that ngspice reports. Each term is a current times the
# voltage across its own path, so the terms of every device add up to the power
# that the sources deliver. In reverse mode ngspice gives the channel and impact
# currents for the netlist source acting as drain; GIDL and GISL keep their ends.
proc floor::terms {values} {
    variable fields
    foreach field $fields value $values {
        set $field $value
    }
    set vbd [expr {$vbs - $vds}]
    set vgd [expr {$vgs - $vds}]
    if {$vds >= 0} {
        set channel [expr {$id * $vds}]
        set impact [expr {$isub * ($vds - $vbs)}]
        set gate [expr {($igs + $igcs) * $vgs + ($igd + $igcd) * $vgd}]
    } else {
        set channel [expr {-$id * $vds}]
        set impact [expr {-$isub * $vbs}]
        set gate [expr {($igs + $igcd) * $vgs + ($igd + $igcs) * $vgd}]
    }
    return [dict create channel $channel gidl [expr {$igidl * ($vds - $vbs)}] gisl [expr {-$igisl * $vbs}] \
        impact $impact junction [expr {$ibd * $vbd + $ibs * $vbs}] gate [expr {$gate + $igb * ($vgs - $vbs)}]]
}

# The device that carries most. Devices within the tie percentage of the largest tie,
# and a tie goes to the first of them by name.
proc floor::pick {values tie_percent} {
    if {[dict size $values] == 0} {
        error "no device to pick from"
    }
    set top {}
    dict for {device value} $values {
        sleep::checked $value "share of $device"
        if {$top eq "" || $value > $top} {
            set top $value
        }
    }
    set tied {}
    dict for {device value} $values {
        if {$value >= $top - abs($top) * $tie_percent / 100.0} {
            lappend tied $device
        }
    }
    set tied [lsort -dictionary $tied]
    return [list [lindex $tied 0] $tied]
}

# Per-device breakdown of one slot in the sleep state. The devices must account for
# the power that VPWR and the inputs deliver, within sum_percent of the supply.
proc floor::cell_floor {log slot table vdd sum_percent tie_percent} {
    set cell [dict get $table name]
    set state [floor::sleep_state $table]
    lassign [floor::check_levels $log floor $slot $table $state $vdd] x y
    lassign [floor::supply $log floor $slot $table $state $vdd] total pins
    if {!($total > 0)} {
        error "$cell: supply power [format %.4g $total] pW in the sleep state"
    }
    set off [dict get [ks::solve_switches $table $state] off]

    set devices [dict create]
    set shares [dict create]
    set sum 0.0
    dict for {device info} [dict get $table devices] {
        set values [floor::record $log device [list $slot $device]]
        set figures [floor::terms $values]
        set power 0.0
        dict for {term value} $figures {
            dict set figures $term [expr {$value * 1e12 + 0.0}]
            set power [expr {$power + $value * 1e12}]
        }
        set sign [expr {[dict get $info type] eq "n" ? 1 : -1}]
        lassign [lrange $values end-2 end] vgs vds
        set on [expr {$device ni $off}]
        if {$on != ($vgs > $vdd / 2.0)} {
            error "$cell: $device is [expr {$on ? "on" : "off"}] by its switches, but solved at Vgs [format %.3g [expr {$sign * $vgs}]] V"
        }
        dict set devices $device [dict merge [dict create model [dict get $info device] w [dict get $info w] \
            l [dict get $info l] state [expr {$on ? "on" : "off"}] vgs [expr {$sign * $vgs}] vds [expr {$sign * $vds}]] \
            $figures [dict create total $power share [expr {100.0 * $power / $total}]]]
        dict set shares $device $power
        set sum [expr {$sum + $power}]
    }
    if {!(abs($sum - $total - $pins) <= $total * $sum_percent / 100.0)} {
        error "$cell: the devices add up to [format %.4g $sum] pW, but VPWR and the inputs deliver [format %.4g [expr {$total + $pins}]] pW"
    }
    lassign [floor::pick $shares $tie_percent] dominant tied
    return [dict create x $x y $y total_pw $total pins_pw $pins device_sum_pw $sum devices $devices \
        dominant $dominant tied $tied]
}

# Standalone off devices of one slot (pW each) and their sum
proc floor::hand_sum {log slot table vdd} {
    set hand [dict create]
    set sum 0.0
    foreach device [dict get [ks::solve_switches $table [floor::sleep_state $table]] off] {
        set current [floor::record $log hand [list $slot $device]]
        if {[dict get $table devices $device type] eq "n"} {
            set current [expr {-$current}]
        }
        if {!($current > 0)} {
            error "[dict get $table name]: standalone $device draws [format %.4g $current] A"
        }
        dict set hand $device [expr {$current * $vdd * 1e12}]
        set sum [expr {$sum + $current * $vdd * 1e12}]
    }
    return [list $hand $sum]
}

proc floor::check_hand {cell hand total percent} {
    set miss [expr {100.0 * ($hand - $total) / $total}]
    if {!(abs($miss) <= $percent)} {
        error "$cell: hand sum [format %.4g $hand] pW is [format %+.3g $miss]% from the simulated [format %.4g $total] pW, past $percent%"
    }
    return $miss
}

# GIDL and total current (pA) of the lone device at each length of the sweep
proc floor::sweep {log device type lengths} {
    set points {}
    foreach l $lengths {
        lassign [floor::record $log sweep [list $device $l]] gidl total
        if {$type eq "n"} {
            set total [expr {-$total}]
        }
        if {!($gidl > 0 && $total > 0)} {
            error "sweep of $device at l = $l: GIDL [format %.4g $gidl] A and total [format %.4g $total] A, not both above 0"
        }
        lappend points [dict create l $l gidl_pa [expr {$gidl * 1e12}] total_pa [expr {$total * 1e12}]]
    }
    return $points
}

proc floor::arc {log name slot} {
    set delay [lindex [floor::record $log arc [list $name $slot]] 0]
    if {!($delay > 0)} {
        error "ngspice output: $name arc of $slot is [format %.4g $delay] s"
    }
    return [expr {$delay * 1e9}]
}

proc floor::collect {setup tt ss library} {
    set sum_percent [dict get $setup sum_percent]
    set tie_percent [dict get $setup tie_percent]
    set params [dict get $setup params]
    set corner [dict get $setup floor_corner]
    set vdd [dict get $corner vdd]
    set percent [dict get $params hand_sum_percent]
    set results [dict create corner [dict get $corner name] vdd $vdd hand_sum_percent $percent \
        sum_percent $sum_percent tie_percent $tie_percent]

    dict for {slot entry} [dict get $setup slots] {
        set table [dict get $entry table]
        set cell [dict get $table name]
        set figures [floor::cell_floor $tt $slot $table $vdd $sum_percent $tie_percent]
        lassign [floor::hand_sum $tt $slot $table $vdd] hand sum
        dict set figures hand $hand
        dict set figures hand_pw $sum
        dict set figures hand_percent [floor::check_hand $cell $sum [dict get $figures total_pw] $percent]
        if {$slot eq [dict get $setup trial slot]} {
            dict set results trial floor $figures
            continue
        }
        set inputs [lindex [ks::cell_pins $table] 0]
        set when [join $inputs &]
        set liberty [expr {1e3 * [sleep::state_leakage [sleep::liberty_leakage $library [dict create $cell $table]] \
            $cell [concat {*}[lmap pin $inputs {list $pin 1}]]]}]
        dict set figures liberty [dict create when $when pw $liberty \
            percent [expr {100.0 * ([dict get $figures total_pw] - $liberty) / $liberty}]]
        dict set results cells $cell $figures
    }

    # trial
    set trial [dict get $setup trial]
    set base [dict get $trial base]
    set cell [dict get $trial cell]
    set device [dict get $trial device]
    set dominant [dict get $results cells $cell dominant]
    if {$dominant ne $device} {
        error "trial: it changes $device of $cell, but $dominant carries most of its floor"
    }
    set tables [dict create base [dict get $setup slots $base table] trial [dict get $setup slots [dict get $trial slot] table]]
    set states {}
    set index 0
    foreach state [ks::vectors [lindex [ks::cell_pins [dict get $tables base]] 0]] {
        set row [dict create state $state]
        foreach kind {base trial} slot [list $base [dict get $trial slot]] {
            set table [dict get $tables $kind]
            set tag s$index
            set levels [floor::check_levels $tt $tag $slot $table $state $vdd]
            dict set row ${kind}_pw [lindex [floor::supply $tt $tag $slot $table $state $vdd] 0]
            dict set row ${kind}_x [lindex $levels 0]
        }
        lappend states $row
        incr index
    }
    set arcs [dict create]
    foreach name {evaluate precharge} {
        foreach kind {base trial} slot [list $base [dict get $trial slot]] {
            dict set arcs $name $kind [floor::arc $ss $name $slot]
        }
    }
    set bench [dict get $setup bench]
    dict set results trial [dict merge [dict get $results trial] [dict create cell $cell device $device \
        key [dict get $trial key] from [dict get $trial from] to [dict get $trial value] \
        base_pw [dict get $results cells $cell total_pw] states $states arcs $arcs \
        corner [dict get $setup trial_corner name] load_ff [dict get $bench load_ff] slew_ns [dict get $bench slew_ns] \
        precharge_bound_ns [dict get $bench precharge_bound_ns]]]
    dict set results sweep [floor::sweep $tt $device [dict get $tables base devices $device type] [dict get $setup sweep_l]]
    return $results
}

proc floor::results {root tt_log ss_log out} {
    set setup [floor::setup $root]
    set library [file join $root build lib keeperslice__[dict get $setup floor_corner name].lib]
    set results [floor::collect $setup [floor::read_log $tt_log] [floor::read_log $ss_log] $library]
    sleep::write_dict $out study/sleep/floor.tcl $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh study/sleep/floor.tcl deck tt|ss FOLDER | results TT_LOG SS_LOG OUT"
    switch -- [lindex $argv 0]/[llength $argv] {
        deck/3 { set script {floor::deck $root {*}[lrange $argv 1 end]} }
        results/4 { set script {floor::results $root {*}[lrange $argv 1 end]} }
        default {
            puts stderr $usage
            exit 2
        }
    }
    if {[catch $script message]} {
        puts stderr "floor: $message"
        exit 1
    }
}
