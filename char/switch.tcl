# Switch-level states of a static cell, and the fast devices that are off in each

source [file join [file dirname [file normalize [info script]]] plan.tcl]

namespace eval ks {
    variable fast_models {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8}
}

proc ks::state_text {state} {
    return [join [lmap {pin value} $state {string cat $pin = $value}] { }]
}

# Truth of an expression over every input state, in the order of ks::vectors
proc ks::truth_list {expression inputs} {
    return [lmap state [ks::vectors $inputs] {ks::evaluate $expression $state}]
}

# The single input state in which a when-string holds
proc ks::when_state {when inputs} {
    set found [lsearch -all -exact [ks::truth_list $when $inputs] 1]
    if {[llength $found] != 1} {
        error "when '$when' holds in [llength $found] states of $inputs, not in exactly one"
    }
    return [lindex [ks::vectors $inputs] [lindex $found 0]]
}

# Net values of one input state, found by flooding each rail through the devices that are on
proc ks::solve_switches {table state} {
    variable devices
    variable fast_models
    set cell [dict get $table name]
    lassign [ks::cell_pins $table] inputs outputs
    set where "$cell in state [ks::state_text $state]"

    # state and devices
    foreach pin $inputs {
        if {![dict exists $state $pin]} {
            error "$where: input $pin has no value"
        }
    }
    dict for {pin value} $state {
        if {$pin ni $inputs} {
            error "$where: $pin is not an input"
        }
        if {$value ni {0 1}} {
            error "$where: $pin is '$value', not 0 or 1"
        }
    }
    set fixed [dict merge {VPWR 1 VGND 0} $state]
    set switches {}
    set nets {}
    set gate_nets {}
    dict for {name entry} [dict get $table devices] {
        set model [dict get $entry device]
        if {![dict exists $devices $model]} {
            error "$where: device $name uses unknown model $model"
        }
        lassign [lmap key {d g s} {dict get $entry $key}] drain gate source
        lappend switches [list $name [dict get $devices $model type] $model $drain $gate $source]
        lappend nets $drain $gate $source
        lappend gate_nets $gate
    }
    set nets [lsort -unique $nets]

    # flood until no net changes
    set values $fixed
    while 1 {
        set links {}
        foreach switch $switches {
            lassign $switch name type model drain gate source
            if {![dict exists $values $gate]} continue
            if {[dict get $values $gate] == ($type eq "n")} {
                dict lappend links $drain $source
                dict lappend links $source $drain
            }
        }
        set reached {}
        set shorts {}
        foreach rail {VPWR VGND} {
            set value [dict get $fixed $rail]
            set queue [list $rail]
            set seen [dict create $rail 1]
            while {[llength $queue] > 0} {
                set queue [lassign $queue net]
                if {![dict exists $links $net]} continue
                foreach next [dict get $links $net] {
                    if {[dict exists $seen $next]} continue
                    dict set seen $next 1
                    if {[dict exists $fixed $next]} {
                        if {[dict get $fixed $next] != $value} {
                            lappend shorts "$where: $next is held at [dict get $fixed $next] but $rail reaches it through devices that are on"
                        }
                        continue
                    }
                    dict lappend reached $next $value
                    lappend queue $next
                }
            }
        }
        set changed 0
        dict for {net found} $reached {
            if {[llength $found] > 1} {
                error "$where: net $net is pulled to both VPWR and VGND"
            }
            if {![dict exists $values $net]} {
                dict set values $net $found
                set changed 1
            }
        }
        if {[llength $shorts] > 0} {
            error [lindex $shorts 0]
        }
        if {!$changed} break
    }

    # nets left without a value
    set missing {}
    set floating {}
    foreach net $nets {
        if {[dict exists $values $net]} continue
        if {$net in $gate_nets || $net in $outputs} {
            lappend missing $net
        } else {
            lappend floating $net
        }
    }
    if {[llength $missing] > 0} {
        error "$where: no value for [join $missing {, }], which an output or a gate needs"
    }

    # devices that are off
    set off {}
    set fast {}
    foreach switch [lsort -dictionary -index 0 $switches] {
        lassign $switch name type model drain gate source
        if {[dict get $values $gate] == ($type eq "n")} continue
        lappend off $name
        if {$model ni $fast_models} continue
        if {![dict exists $values $drain] || ![dict exists $values $source]} {
            dict set fast $name stacked
        } elseif {[dict get $values $drain] != [dict get $values $source]} {
            dict set fast $name full
        } else {
            dict set fast $name equal
        }
    }
    return [dict create values [lsort -dictionary -stride 2 $values] floating $floating off $off fast $fast]
}

# A solved state whose outputs agree with the table's function
proc ks::off_state {table state} {
    set cell [dict get $table name]
    if {![dict exists $table function]} {
        error "$cell has no function to check its switches against"
    }
    set solution [ks::solve_switches $table $state]
    dict for {pin function} [dict get $table function] {
        if {![dict exists $solution values $pin]} {
            error "$cell: function pin $pin is no net of its devices"
        }
        set wanted [ks::evaluate $function $state]
        set found [dict get $solution values $pin]
        if {$found != $wanted} {
            error "$cell in state [ks::state_text $state]: the devices give $pin = $found, but $pin = $function gives $wanted"
        }
    }
    return $solution
}

# Every input state of a static cell with its solution
proc ks::off_states {table} {
    set result {}
    foreach state [ks::vectors [lindex [ks::cell_pins $table] 0]] {
        lappend result $state [ks::off_state $table $state]
    }
    return $result
}
