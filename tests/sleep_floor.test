source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root study sleep floor.tcl]

set and2 [ks::read_table [file join $root cells dom_and2_1_mixed.tcl] $template]

proc floor_case {name} {
    set log [floor::read_log [file join $::cases sleep_floor_$name.txt]]
    return [floor::cell_floor $log c0 $::and2 1.8 1 1]
}

# hand sum against the simulated total

test floor-hand-inside-above {a hand sum 9.875% high passes} {
    format %.3f [floor::check_hand dom_and2_1_mixed 8.79 8.0 10]
} 9.875

test floor-hand-inside-below {a hand sum 9.875% low passes} {
    format %.3f [floor::check_hand dom_and2_1_mixed 7.21 8.0 10]
} -9.875

test floor-hand-past-above {a hand sum 10.125% high fails, naming cell and figures} {
    outcome {floor::check_hand dom_and2_1_mixed 8.81 8.0 10}
} {dom_and2_1_mixed: hand sum 8.81 pW is +10.1% from the simulated 8 pW, past 10%}

test floor-hand-past-below {a hand sum 10.125% low fails} {
    outcome {floor::check_hand dom_and2_1_mixed 7.19 8.0 10}
} {dom_and2_1_mixed: hand sum 7.19 pW is -10.1% from the simulated 8 pW, past 10%}

# device that carries most

test floor-pick-ascending {the larger device wins when it comes last} {
    floor::pick {MA 1.0 MB 2.0} 1
} {MB MB}

test floor-pick-descending {the larger device wins when it comes first} {
    floor::pick {MB 2.0 MA 1.0} 1
} {MB MB}

test floor-pick-tie {devices within 1% tie and the first by name is picked, in either order} {
    list [floor::pick {MPRE 4.03 MKEEP 4.0} 1] [floor::pick {MKEEP 4.0 MPRE 4.03} 1]
} {{MKEEP {MKEEP MPRE}} {MKEEP {MKEEP MPRE}}}

test floor-pick-past-tie {devices 1.25% apart do not tie} {
    floor::pick {MKEEP 4.0 MPRE 4.05} 1
} {MPRE MPRE}

test floor-pick-none {an empty set of devices fails} {
    outcome {floor::pick {} 1}
} {no device to pick from}

# Operating-point values of two devices wired with the netlist source at the high
# end, which ngspice solves in reverse mode, and the power that their sources
# delivered in that run (an nfet at Vgs 0.3 V, and an hvt pfet whose GIDL then
# shows as igisl)
test floor-terms-reverse {the terms of a device in reverse mode add up to the power it draws} {
    set nfet {1.014241e-10 0 0 7.317596e-14 -6.69548e-21 -1.18e-14 0 0 0 0 0 -1.5 -1.8 -1.8}
    set pfet {2.360517e-15 0 2.248617e-12 0 8.189664e-24 -1.18e-14 0 0 0 0 0 -1.8 -1.8 -1.8}
    lmap values [list $nfet $pfet] supplied {1.82716e-10 4.07303e-12} {
        expr {abs([tcl::mathop::+ {*}[dict values [floor::terms $values]]] / $supplied - 1) < 1e-4}
    }
} {1 1}

# logs

test floor-log-run {the sleep state of dom_and2_1_mixed: the devices add up and MPRE ties MKEEP} {
    set floor [floor_case run]
    list [format %.3f [dict get $floor total_pw]] [format %.3f [dict get $floor device_sum_pw]] \
        [dict get $floor dominant] [dict get $floor tied] [dict get $floor devices MNO state] \
        [format %.3f [dict get $floor devices MKEEP gidl]]
} {8.222 8.222 MKEEP {MKEEP MPRE} off 4.048}

test floor-log-hand {the standalone off devices of the case log} {
    lassign [floor::hand_sum [floor::read_log [file join $cases sleep_floor_run.txt]] c0 $and2 1.8] hand sum
    list [lsort [dict keys $hand]] [format %.3f $sum]
} {{MKEEP MNO MPRE} 8.222}

test floor-log-missing {a device record that is missing fails} {
    outcome {floor_case missing}
} {ngspice output: no device record for c0 MNO}

test floor-log-garbled {a device record with a field short fails} {
    string match {*record 'KS device c0 MNO *' is garbled} [outcome {floor_case garbled}]
} 1

test floor-log-nan {a nan where a current belongs fails} {
    string match {*a field of 'KS device c0 MNO nan *' is 'nan', not a number} [outcome {floor_case nan}]
} 1

test floor-log-x-high {X solved high in the sleep state, which discharges it, fails} {
    outcome {floor_case x_high}
} {dom_and2_1_mixed in operating point floor (A=1 B=1 CLK=1): xc0.x solved at 1.8 V, not within 0.18 V of 0 V}

test floor-log-sum {devices that do not add up to the supply fail} {
    outcome {floor_case sum}
} {dom_and2_1_mixed: the devices add up to 8.222 pW, but VPWR and the inputs deliver 8.46 pW}

# sweep of the lone trial device

proc sweep_case {name} {
    set log [floor::read_log [file join $::cases sleep_floor_$name.txt]]
    return [floor::sweep $log MKEEP p {0.15 0.18 0.25 0.35 0.5 0.8 1.0}]
}

test floor-sweep {the sweep gives GIDL and total current in pA at every length} {
    lmap point [sweep_case sweep] {
        list [dict get $point l] [format %.3f [dict get $point gidl_pa]] [format %.3f [dict get $point total_pa]]
    }
} {{0.15 2.249 2.263} {0.18 1.799 1.811} {0.25 1.799 1.811} {0.35 1.135 1.147} {0.5 0.615 0.626} {0.8 0.658 0.669} {1.0 0.672 0.684}}

test floor-sweep-missing {a length of the sweep without its record fails} {
    outcome {sweep_case sweep_missing}
} {ngspice output: no sweep record for MKEEP 0.5}

test floor-sweep-garbled {a sweep record with a field short fails} {
    string match {*record 'KS sweep MKEEP 0.35 1.13489E-12' is garbled} [outcome {sweep_case sweep_garbled}]
} 1

# settings

test floor-settings {the settings come from the sleep study's, and one that is missing fails} {
    set params [ks::load_dict [file join $root study sleep params.tcl] "sleep study settings"]
    set settings [floor::settings $params]
    list [dict get $settings trial] [dict get $settings sweep_l] [outcome {floor::settings [dict remove $params floor_sweep_l]}]
} {{cell dom_and2_1_mixed device MKEEP key l value 0.5} {0.15 0.18 0.25 0.35 0.5 0.8 1.0} {sleep study settings: no floor_sweep_l}}

# deck text, written but not run

test floor-deck-nodesets {every operating point follows nodesets on X and Y and abstol 1e-15, and the sweep holds the trial device alone} {
    set setup [floor::setup $root]
    set lines [split [floor::tt_deck $setup] \n]
    set found {}
    foreach slot [dict keys [dict get $setup slots]] {
        lappend found [expr {".nodeset v(x$slot.x)={lv_${slot}_x} v(${slot}_y)={lv_${slot}_y}" in $lines}]
    }
    set ops 0
    set ready {}
    foreach line $lines {
        if {[string match alterparam* $line] || $line eq "reset"} {
            set ready {}
        } elseif {$line eq "option abstol=1e-15"} {
            lappend ready abstol
        } elseif {$line eq "op"} {
            if {$ready ne "abstol"} {
                error "an op without abstol 1e-15 after its reset"
            }
            incr ops
        }
    }
    list $found $ops [llength [lsearch -all -regexp $lines {^alterparam lv_c0_x=}]] \
        [lsearch -all -inline -regexp $lines {^(xs0|v_s0|xs6) }]
} {{1 1 1 1} 9 9 {{xs0 s0 hand_vdd hand_vdd hand_vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15} {v_s0 s0 0 0} {xs6 s6 hand_vdd hand_vdd hand_vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0}}}

finish
