# Assigner benches: many variants of one cell side by side in one deck

namespace eval ks {}

# Input waveforms from events {time-ns pin value}; each pin starts at its initial value
proc ks::sequence_pwls {pins initial events vdd ramp_ns} {
    set pwls [dict create]
    foreach pin $pins {
        set value [dict get $initial $pin]
        dict set pwls $pin [list 0 [expr {$value * $vdd}] 1e-12 [expr {$value * $vdd}]]
        dict set last $pin $value
    }
    foreach event [lsort -real -index 0 $events] {
        lassign $event time pin value
        if {$pin ni $pins} {
            error "event on unknown pin $pin"
        }
        set before [dict get $last $pin]
        set start [expr {$time * 1e-9}]
        set end [expr {($time + $ramp_ns) * 1e-9}]
        dict lappend pwls $pin [format %.6g $start] [expr {$before * $vdd}] [format %.6g $end] [expr {$value * $vdd}]
        dict set last $pin $value
    }
    return $pwls
}

proc ks::alter_pwls {pwls} {
    set lines {}
    dict for {pin pwl} $pwls {
        lappend lines "alter @v_[string tolower $pin]\[pwl\] = \[ $pwl \]"
    }
    return $lines
}

# Data pins and the states of the function with CLK high
proc ks::data_pins {table} {
    set pins {}
    foreach port [dict get $table ports] {
        if {$port in {VGND VPWR} || $port in [dict get $table clock_pins] || $port in [dict keys [dict get $table function]]} continue
        lappend pins $port
    }
    return $pins
}

proc ks::clock_pin {table} {
    return [lindex [dict get $table clock_pins] 0]
}

proc ks::output_pin {table} {
    return [lindex [dict keys [dict get $table function]] 0]
}

proc ks::cell_value {table state} {
    set output [ks::output_pin $table]
    return [ks::evaluate [dict get $table function $output] [concat $state [list [ks::clock_pin $table] 1]]]
}

# Evaluate arcs: CLK rising in every state that makes Y high, and each data input
# rising in every side state where it alone makes Y high
proc ks::evaluate_arcs {table edge_ns} {
    set data [ks::data_pins $table]
    set clock [ks::clock_pin $table]
    set arcs {}
    foreach state [ks::vectors $data] {
        if {![ks::cell_value $table $state]} continue
        set initial [concat $state [list $clock 0]]
        lappend arcs [dict create name [ks::arc_name $clock $state] from $clock \
            initial $initial events [list [list $edge_ns $clock 1]] edge $edge_ns]
    }
    foreach pin $data {
        set sides [lsearch -all -inline -not -exact $data $pin]
        foreach side [ks::vectors $sides] {
            set low [ks::cell_value $table [concat $side [list $pin 0]]]
            set high [ks::cell_value $table [concat $side [list $pin 1]]]
            if {$low || !$high} continue
            set initial [concat $side [list $pin 0 $clock 0]]
            lappend arcs [dict create name [ks::arc_name $pin $side] from $pin initial $initial \
                events [list [list $edge_ns $clock 1] [list [expr {2 * $edge_ns}] $pin 1]] edge [expr {2 * $edge_ns}]]
        }
    }
    return $arcs
}

proc ks::state_code {state} {
    set code ""
    foreach {pin value} $state {
        append code [expr {$value ? "h" : "l"}]
    }
    return [expr {$code eq "" ? "none" : $code}]
}

# Name of an arc: the rising input, then the side inputs that are high
proc ks::arc_name {pin side} {
    set name $pin
    foreach {other value} $side {
        if {$value} {
            append name _$other
        }
    }
    return $name
}

# Precharge arc: evaluate with every data input high, then CLK falls
proc ks::precharge_arc {table edge_ns} {
    set data [ks::data_pins $table]
    set clock [ks::clock_pin $table]
    set initial [list $clock 0]
    foreach pin $data {
        lappend initial $pin 1
    }
    return [dict create name ${clock}_fall from $clock initial $initial \
        events [list [list $edge_ns $clock 1] [list [expr {3 * $edge_ns}] $clock 0]] edge [expr {3 * $edge_ns}]]
}

# Single pull-down paths: the least sets of data inputs that make Y high alone
proc ks::pulldown_paths {table} {
    set data [ks::data_pins $table]
    set paths {}
    foreach state [ks::vectors $data] {
        if {![ks::cell_value $table $state]} continue
        set high {}
        foreach {pin value} $state {
            if {$value} {
                lappend high $pin
            }
        }
        set least 1
        foreach pin $high {
            set fewer {}
            foreach {other value} $state {
                lappend fewer $other [expr {$other eq $pin ? 0 : $value}]
            }
            if {[ks::cell_value $table $fewer]} {
                set least 0
            }
        }
        if {$least} {
            lappend paths $high
        }
    }
    return $paths
}

# One deck: every variant of the list side by side, each with its own supplies and
# load, and the measurement blocks asked for. variants is a list of variant tables.
proc ks::assign_deck {path template variants corner pdk_root options params blocks} {
    set first [lindex $variants 0]
    set cell [dict get $first name]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set ramp [expr {[dict get $params slew_ns] / 0.6}]
    set data [ks::data_pins $first]
    set clock [ks::clock_pin $first]
    set output [ks::output_pin $first]
    set inputs [concat $data [list $clock]]
    set count [llength $variants]
    set edge_ns [dict get $params edge_ns]
    set tail [expr {[dict get $params tail_ns] * 1e-9}]
    set step [expr {[dict get $params step_ps] * 1e-12}]
    set tran "tran [format %.6g [expr {$step / 2}]]"

    set lines [list "* $cell variants at [dict get $corner name]"]
    lappend lines {*}[ks::model_lines $pdk_root [dict get $corner process]]
    lappend lines ".temp [dict get $corner temp]" ".option $options"
    set ports [concat $inputs [list $output VGND VPWR_D VPWR_I]]
    set index 0
    foreach variant $variants {
        set supplies [dict create]
        foreach device [dict get $variant parts dynamic] {
            dict set supplies $device VPWR_D
        }
        foreach device [dict get $variant parts inverter] {
            dict set supplies $device VPWR_I
        }
        lappend lines [ks::variant_subckt $template $variant cell_$index $ports $supplies]
        lappend lines "xv$index [string tolower [join $inputs]] y$index 0 vd$index vi$index cell_$index"
        lappend lines "v_d$index vd$index 0 $vdd" "v_i$index vi$index 0 $vdd"
        lappend lines "c_y$index y$index 0 [dict get $params load_ff]f"
        lappend lines ".nodeset v(xv$index.x)=$vdd v(y$index)=0"
        incr index
    }
    foreach pin $inputs {
        lappend lines "v_[string tolower $pin] [string tolower $pin] 0 pwl(0 0 1 0)"
    }
    lappend lines .control "echo KS start"

    foreach block $blocks {
        set kind [lindex $block 0]
        switch -- $kind {
            arcs {
                foreach arc [ks::evaluate_arcs $first $edge_ns] {
                    set pwls [ks::sequence_pwls $inputs [dict get $arc initial] [dict get $arc events] $vdd $ramp]
                    lappend lines {*}[ks::alter_pwls $pwls]
                    set edge [expr {[dict get $arc edge] * 1e-9}]
                    lappend lines "$tran [format %.6g [expr {$edge + $tail}]] 0 [format %.6g $step]"
                    set from [string tolower [dict get $arc from]]
                    for {set k 0} {$k < $count} {incr k} {
                        lappend lines "meas tran dd$k trig v($from) val=$half rise=1 td=[format %.6g [expr {$edge - 0.1e-9}]] targ v(xv$k.x) val=$half fall=1 td=[format %.6g [expr {$edge - 0.1e-9}]]"
                        lappend lines "meas tran di$k trig v(xv$k.x) val=$half fall=1 td=[format %.6g [expr {$edge - 0.1e-9}]] targ v(y$k) val=$half rise=1 td=[format %.6g [expr {$edge - 0.1e-9}]]"
                        lappend lines "echo KS arc [dict get $arc name] $k \$&dd$k \$&di$k"
                    }
                }
            }
            precharge {
                set arc [ks::precharge_arc $first $edge_ns]
                set pwls [ks::sequence_pwls $inputs [dict get $arc initial] [dict get $arc events] $vdd $ramp]
                lappend lines {*}[ks::alter_pwls $pwls]
                set edge [expr {[dict get $arc edge] * 1e-9}]
                lappend lines "$tran [format %.6g [expr {$edge + 1.5 * $tail}]] 0 [format %.6g $step]"
                for {set k 0} {$k < $count} {incr k} {
                    lappend lines "meas tran pt$k trig v([string tolower $clock]) val=$half fall=1 targ v(y$k) val=$half fall=1 td=[format %.6g [expr {$edge - 0.1e-9}]]"
                    lappend lines "echo KS precharge $k \$&pt$k"
                }
            }
            leak {
                lappend lines "option abstol=$::ks::leak_abstol"
                foreach state [ks::vectors $data] {
                    foreach phase {0 1} {
                        set values [concat $state [list $clock $phase]]
                        set pwls [ks::sequence_pwls $inputs $values {} $vdd $ramp]
                        lappend lines {*}[ks::alter_pwls $pwls] "op"
                        for {set k 0} {$k < $count} {incr k} {
                            lappend lines "let ld$k = -i(v_d$k)" "let li$k = -i(v_i$k)"
                            lappend lines "echo KS leak $phase [ks::state_code $state] $k \$&ld$k \$&li$k"
                        }
                    }
                }
            }
            hold {
                set stop [expr {[dict get $params hold_us] * 1e-6 + 2e-9}]
                foreach state [ks::vectors $data] {
                    if {[ks::cell_value $first $state]} continue
                    set pwls [ks::sequence_pwls $inputs [concat $state [list $clock 0]] [list [list $edge_ns $clock 1]] $vdd $ramp]
                    lappend lines {*}[ks::alter_pwls $pwls]
                    lappend lines "tran 1n [format %.6g $stop] 0 [format %.6g [expr {$stop / 200.0}]]"
                    for {set k 0} {$k < $count} {incr k} {
                        lappend lines "meas tran hm$k min v(xv$k.x) from=2n to=[format %.6g $stop]"
                        lappend lines "echo KS hold [ks::state_code $state] $k \$&hm$k"
                    }
                }
            }
            evaluate {
                foreach temp [dict get $params evaluate_temps] {
                    lappend lines "option temp=$temp"
                    foreach route [ks::pulldown_paths $first] {
                        foreach late $route {
                            set initial [list $clock 0]
                            foreach pin $data {
                                lappend initial $pin [expr {$pin in $route && $pin ne $late ? 1 : 0}]
                            }
                            set events [list [list $edge_ns $clock 1] [list [expr {2 * $edge_ns}] $late 1]]
                            set pwls [ks::sequence_pwls $inputs $initial $events $vdd $ramp]
                            set stop [expr {2 * $edge_ns * 1e-9 + $tail}]
                            lappend lines {*}[ks::alter_pwls $pwls] "$tran [format %.6g $stop] 0 [format %.6g $step]"
                            for {set k 0} {$k < $count} {incr k} {
                                lappend lines "meas tran ev$k trig v([string tolower $late]) val=$half rise=1 targ v(xv$k.x) val=[expr {0.1 * $vdd}] fall=1 td=[format %.6g [expr {(2 * $edge_ns - 0.1) * 1e-9}]]"
                                lappend lines "echo KS evaluate $temp [join $route +] $late $k \$&ev$k"
                            }
                        }
                    }
                }
                lappend lines "option temp=[dict get $corner temp]"
            }
            share {
                if {![dict exists $first charge_share]} continue
                set prepare [dict get $first charge_share prepare]
                set shared [dict get $first charge_share share]
                set initial [list $clock 0]
                foreach pin $data {
                    lappend initial $pin 0
                }
                # cycle one discharges the inner node, cycle two shares it with X
                set e $edge_ns
                set events [list [list $e $clock 1]]
                foreach {pin value} $prepare {
                    lappend events [list [expr {2 * $e}] $pin $value] [list [expr {4 * $e}] $pin 0]
                }
                lappend events [list [expr {3 * $e}] $clock 0] [list [expr {5 * $e}] $clock 1]
                foreach {pin value} $shared {
                    lappend events [list [expr {6 * $e}] $pin $value]
                }
                set pwls [ks::sequence_pwls $inputs $initial $events $vdd $ramp]
                set stop [expr {6 * $e * 1e-9 + $tail}]
                lappend lines {*}[ks::alter_pwls $pwls] "$tran [format %.6g $stop] 0 [format %.6g $step]"
                for {set k 0} {$k < $count} {incr k} {
                    lappend lines "meas tran sm$k min v(xv$k.x) from=[format %.6g [expr {(6 * $e - 0.1) * 1e-9}]] to=[format %.6g $stop]"
                    lappend lines "echo KS share $k \$&sm$k"
                }
            }
            default {
                error "unknown bench block $kind"
            }
        }
    }
    lappend lines "echo KS end" "quit" ".endc" ".end"
    ks::write_text $path [join $lines \n]
}

# One folder per deck under work, each with its own .spiceinit; make runs ngspice in
# each folder as a target of its own. decks is a list of {tag corner blocks}.
proc ks::write_run_decks {work decks template variants params options} {
    foreach {tag corner blocks} $decks {
        set folder [file join $work $tag]
        file delete -force $folder
        file mkdir $folder
        ks::write_spiceinit $folder
        ks::assign_deck [file join $folder deck.sp] $template $variants $corner $::env(PDK_ROOT) $options $params $blocks
    }
}

# Records of each deck's ngspice log, by tag
proc ks::read_run_logs {work tags} {
    set records [dict create]
    foreach tag $tags {
        dict set records $tag [ks::read_assign_log [file join $work $tag ngspice.txt]]
    }
    return $records
}

