# Switch-level states of a static cell, and the fast devices that are off in each

namespace eval ks {
    variable fast_models {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8}
}

# Value (0 or 1) of a Liberty function or when-string, such as !A&B or (A&!B) | (!A&B)
proc ks::logic_value {expression values} {
    set text {}
    set previous operator
    foreach token [regexp -all -inline {\w+|\S} $expression] {
        switch -regexp -- $token {
            {^[01]$} { set kind operand; set part $token }
            {^\w+$} {
                if {![dict exists $values $token]} {
                    error "'$expression' names $token, which has no value"
                }
                set kind operand
                set part [dict get $values $token]
            }
            {^!$} { set kind not; set part ! }
            {^[&*]$} { set kind operator; set part && }
            {^[|+]$} { set kind operator; set part || }
            {^\^$} { set kind operator; set part ^ }
            {^\($} { set kind open; set part ( }
            {^\)$} { set kind close; set part ) }
            default { error "'$expression' has '$token', which we cannot read" }
        }
        # Liberty takes a space between two terms as an AND
        if {$previous in {operand close} && $kind in {operand open not}} {
            append text " && "
        }
        append text " $part"
        set previous $kind
    }
    if {$text eq "" || [catch {expr $text} result]} {
        error "'$expression' is not a logic expression"
    }
    return [expr {$result ? 1 : 0}]
}

proc ks::table_pins {table direction} {
    set pins {}
    dict for {pin found} [dict get $table directions] {
        if {$found eq $direction} {
            lappend pins $pin
        }
    }
    return $pins
}

# Every input state, A B counting 00, 01, 10, 11
proc ks::input_states {inputs} {
    set states {}
    set count [llength $inputs]
    for {set number 0} {$number < (1 << $count)} {incr number} {
        set state {}
        set position [expr {$count - 1}]
        foreach pin $inputs {
            dict set state $pin [expr {($number >> $position) & 1}]
            incr position -1
        }
        lappend states $state
    }
    return $states
}

proc ks::state_text {state} {
    return [join [lmap {pin value} $state {string cat $pin = $value}] { }]
}

# Truth of an expression over every input state, in input_states order
proc ks::truth_list {expression inputs} {
    return [lmap state [ks::input_states $inputs] {ks::logic_value $expression $state}]
}

# The single input state in which a when-string holds
proc ks::when_state {when inputs} {
    set found [lsearch -all -exact [ks::truth_list $when $inputs] 1]
    if {[llength $found] != 1} {
        error "when '$when' holds in [llength $found] states of $inputs, not in exactly one"
    }
    return [lindex [ks::input_states $inputs] [lindex $found 0]]
}

# Net values of one input state, found by flooding each rail through the devices that are on
proc ks::solve_switches {table state} {
    variable devices
    variable fast_models
    set cell [dict get $table name]
    set inputs [ks::table_pins $table input]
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
        if {$net in $gate_nets || $net in [ks::table_pins $table output]} {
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
        set wanted [ks::logic_value $function $state]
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
    foreach state [ks::input_states [ks::table_pins $table input]] {
        lappend result $state [ks::off_state $table $state]
    }
    return $result
}
