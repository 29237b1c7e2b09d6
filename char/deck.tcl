# ngspice decks for one cell at one corner

namespace eval ks {
    # 20% to 80% of a straight ramp is 60% of its length
    variable ramp_share 0.6
    variable settle 0.1e-9

    # domino sequence: the fixed clock edge ahead of a data edge, and how long the
    # clock is high before a data input moves
    variable clock_slew 0.01e-9
    variable clock_hold 0.3e-9

    # ngspice's default abstol of 1 pA is a fifth of a domino cell's discharged leakage
    variable leak_abstol 1e-15
}

# The corner section of the kit's combined library, with its files given in full
proc ks::model_lines {pdk_root process} {
    set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    set text [ks::read_text $library models]
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.lib\\s+$process\$" $line]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.endl} $line]} {
            return $lines
        }
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name]} {
            lappend lines ".include [file join [file dirname $library] [string trim $name {"'}]]"
        } elseif {[regexp -nocase {^\.param} $line]} {
            lappend lines $line
        }
    }
    error "models: no section $process in $library"
}

proc ks::fmt {value} {
    return [format %.6g $value]
}

# PWL points of one input: from_value until t0, then a ramp to to_value. When t0 is 0
# its point is left out, since ngspice warns about a repeated time.
proc ks::pwl {vdd from_value to_value t0 ramp} {
    if {$t0 < 0 || $ramp <= 0} {
        error "PWL ramp of $ramp s at $t0 s: the ramp must be positive and start at or after 0"
    }
    set v0 [ks::fmt [expr {$from_value * $vdd}]]
    set v1 [ks::fmt [expr {$to_value * $vdd}]]
    set points [list 0 $v0]
    if {$t0 > 0} {
        lappend points [ks::fmt $t0] $v0
    }
    return [list {*}$points [ks::fmt [expr {$t0 + $ramp}]] $v1]
}

# Input waveforms of one domino case and the start of its measured edge. A data edge or
# a rising clock edge starts from the operating point with the clock low, where X is
# precharged, and a data edge comes once the clock has risen and settled. A falling
# clock edge starts with the clock high and the function true, where the only operating
# point has X low and Y high, so the cell starts evaluated.
proc ks::domino_edge {plan arc case vdd ramp} {
    variable settle
    variable ramp_share
    variable clock_slew
    variable clock_hold
    set clock [dict get $plan clock]
    set from [dict get $arc from]
    set fast [expr {$clock_slew / $ramp_share}]
    set pwls [dict create]
    foreach pin [dict get $plan inputs] {
        if {$pin ne $from && $pin ne $clock} {
            set value [dict get $case side $pin]
            dict set pwls $pin [ks::pwl $vdd $value $value 0 1e-12]
        }
    }
    set start $settle
    if {$from ne $clock} {
        set start [expr {$settle + $fast + $clock_hold}]
        dict set pwls $clock [ks::pwl $vdd 0 1 $settle $fast]
        dict set pwls $from [ks::pwl $vdd 0 1 $start $ramp]
    } elseif {[dict get $case input_edge] eq "rise"} {
        dict set pwls $clock [ks::pwl $vdd 0 1 $start $ramp]
    } else {
        dict set pwls $clock [ks::pwl $vdd 1 0 $start $ramp]
    }
    return [list $start $pwls]
}

# End of the transient and its largest step. Past the ramp we allow 1 ns for the cell's
# own delay, five ramps for the current a slow input still draws, and 120 ps per fF, about
# four time constants of the weakest pull-up (xor2_1's two hvt pfets in series at ss, near
# 28 kOhm; at 40 ps per fF its output had not reached 80% into 0.12 pF). The supply
# charge of inv_1 at ss moves by less than 0.2% when a window of 40 ps per fF is doubled.
#
# dom_ao21 has 15 cases at each grid point against inv_1's two, so a domino window and
# step are cut to what its own output needs. We allow 0.5 ns past the ramp and 40 ps per
# fF (its 0.42 um output nfet falls with a time constant near 1 ns into 0.12 pF at ss). The largest step is a twentieth of the ramp, kept between 2 ps and a hundredth
# of the load's allowance. Against a run at ss with 2 ns and 60 ps per fF past the ramp
# and steps of at most 0.5 ps, every delay and slew was within 0.7 ps and every energy
# within 3%.
proc ks::window {domino start ramp load} {
    if {$domino} {
        set tail [expr {40e3 * $load * 1e-12}]
        set stop [expr {$start + $ramp + 0.5e-9 + $tail}]
        set step [expr {max(2e-12, min($ramp / 20.0, max(5e-12, $tail / 100.0)))}]
        return [list $stop $step]
    }
    set tail [expr {120e3 * $load * 1e-12}]
    set stop [expr {$start + $ramp + 1e-9 + 5 * $ramp + $tail}]
    set step [expr {min(5e-12, $ramp / 20.0)}]
    return [list $stop $step]
}

proc ks::source_name {pin} {
    return v_[string tolower $pin]
}

# Deck for every arc case at every point of each grid, then every leakage state.
# grids is a list of {tag grid}; records carry the tag.
proc ks::write_deck {path cell table corner plan netlist pdk_root grids {options {}}} {
    variable ramp_share
    variable settle
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set inputs [dict get $plan inputs]
    set outputs [dict get $plan outputs]

    set lines [list "* $cell at [dict get $corner name]"]
    lappend lines {*}[ks::model_lines $pdk_root [dict get $corner process]]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=$vdd" ".include \"$netlist\""
    if {$options ne ""} {
        lappend lines ".option $options"
    }
    lappend lines "xdut [string tolower [dict get $table ports]] $cell"
    set domino [dict exists $plan clock]
    if {$domino} {
        set output [string tolower [lindex $outputs 0]]
        lappend lines ".param ks_x=[ks::fmt $vdd] ks_y=0" \
            ".nodeset v(xdut.[string tolower [ks::dynamic_node $table]])={ks_x} v($output)={ks_y}"
    }
    lappend lines "v_vgnd vgnd 0 0" "v_vpwr vpwr 0 $vdd"
    foreach pin $inputs {
        lappend lines "[ks::source_name $pin] [string tolower $pin] 0 pwl(0 0 1 0)"
    }
    foreach pin $outputs {
        lappend lines "c_[string tolower $pin] [string tolower $pin] 0 1f"
    }
    lappend lines .control "set wr_singlescale" "echo KS start"

    # arcs
    foreach {grid_tag grid} $grids {
    set arc_index 0
    foreach arc [dict get $plan arcs] {
        set from [dict get $arc from]
        set to [string tolower [dict get $arc to]]
        set case_index 0
        foreach case [dict get $arc cases] {
            set in_edge [dict get $case input_edge]
            set out_edge [dict get $case output_edge]
            if {!$domino} {
                foreach pin $inputs {
                    if {$pin eq $from} continue
                    set value [dict get $case side $pin]
                    lappend lines "alter @[ks::source_name $pin]\[pwl\] = \[ [ks::pwl $vdd $value $value 0 1e-12] \]"
                }
            }
            set slew_index 0
            foreach slew [dict get $grid slews] {
                set ramp [expr {$slew * 1e-9 / $ramp_share}]
                if {$domino} {
                    lassign [ks::domino_edge $plan $arc $case $vdd $ramp] start pwls
                    foreach pin $inputs {
                        lappend lines "alter @[ks::source_name $pin]\[pwl\] = \[ [dict get $pwls $pin] \]"
                    }
                } else {
                    set start $settle
                    set begin [expr {$in_edge eq "rise" ? 0 : 1}]
                    lappend lines "alter @[ks::source_name $from]\[pwl\] = \[ [ks::pwl $vdd $begin [expr {1 - $begin}] $settle $ramp] \]"
                }
                set load_index 0
                foreach load [dict get $grid loads] {
                    lassign [ks::window $domino $start $ramp $load] stop step
                    set tag "${grid_tag}_${arc_index}_${case_index}_${slew_index}_${load_index}"
                    lappend lines "alter c_$to = [ks::fmt [expr {$load * 1e-12}]]"
                    lappend lines "tran [ks::fmt [expr {$step / 5.0}]] [ks::fmt $stop] 0 [ks::fmt $step]"
                    lappend lines "meas tran d$tag trig v([string tolower $from]) val=[ks::fmt $half] $in_edge=1 targ v($to) val=[ks::fmt $half] $out_edge=1"
                    lappend lines "meas tran a$tag when v($to)=[ks::fmt $low] $out_edge=1"
                    lappend lines "meas tran b$tag when v($to)=[ks::fmt $high] $out_edge=1"
                    lappend lines "meas tran q$tag integ i(v_vpwr) from=[ks::fmt $start] to=[ks::fmt $stop]"
                    lappend lines "meas tran g$tag integ i([ks::source_name $from]) from=[ks::fmt $start] to=[ks::fmt $stop]"
                    lappend lines "echo KS arc $grid_tag $arc_index $case_index $slew_index $load_index [ks::fmt [expr {$stop - $start}]] \$&d$tag \$&a$tag \$&b$tag \$&q$tag \$&g$tag"
                    # Drop each plot once it is read, because ngspice slows down as they pile up
                    # (a first run of dom_ao21 took 170 s with them kept and 47 s without).
                    lappend lines "destroy all"
                    incr load_index
                }
                incr slew_index
            }
            incr case_index
        }
        incr arc_index
    }
    }

    # leakage, grouped by the levels that the nodesets give X and Y
    variable leak_abstol
    set groups [dict create]
    set state_index 0
    foreach state [dict get $plan states] {
        dict lappend groups [ks::state_levels $table $state $vdd] $state_index $state
        incr state_index
    }
    lappend lines "option abstol=$leak_abstol"
    dict for {levels members} $groups {
        if {$domino} {
            lappend lines "alterparam ks_x=[ks::fmt [dict get $levels xdut.[string tolower [ks::dynamic_node $table]]]]" \
                "alterparam ks_y=[ks::fmt [dict get $levels $output]]" reset "option abstol=$leak_abstol"
        }
        foreach {state_index state} $members {
            foreach pin $inputs {
                set value [dict get $state $pin]
                lappend lines "alter @[ks::source_name $pin]\[pwl\] = \[ [ks::pwl $vdd $value $value 0 1e-12] \]"
            }
            lappend lines "op" "echo KS nodes $state_index" "print all" "echo KS nodes end"
            lappend lines "let leak$state_index = -i(v_vpwr)" "echo KS leak $state_index \$&leak$state_index"
        }
    }
    lappend lines "echo KS end" "quit" ".endc" ".end"

    ks::write_text $path [join $lines \n]
}

# The dynamic node of a domino cell, the drain of its precharge device. With the clock
# high and the function false it has two stable points, and a nodeset on X alone lets
# ngspice land on X low (all nine such states at ss did), so every leakage state sets
# nodesets on X and Y at the levels a precharge leaves and the solution is checked
# against them. A short transient does not reach the precharged state: in dom_and2_1 at
# tt with A high and B low, N1 is still at 1.65 V after 1 us against 1.59 V at the
# operating point, which it reaches by 1 ms.
proc ks::dynamic_node {table} {
    foreach {device entry} [dict get $table devices] {
        if {[dict get $entry role] eq "precharge"} {
            return [dict get $entry d]
        }
    }
    error "domino cell [dict get $table name]: no precharge device"
}

# Every ngspice run reads this from its own folder. ng_nomodcheck skips ngspice's BSIM
# parameter range check, as the kit's own ngspice init does. Without it the results and
# run time are the same, but ngspice writes a warning file into the run folder (a
# negative Eta0 in an nfet bin at ff).
proc ks::write_spiceinit {folder} {
    ks::write_text [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
}
