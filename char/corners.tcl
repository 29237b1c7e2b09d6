# Corners, read from the [[corner]] tables of the locked limits file

namespace eval ks {}

proc ks::read_corners {path} {
    if {![file isfile $path]} {
        error "limits $path: no such file"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set corners [dict create]
    set current {}
    set in_corner 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {[string match {\[*} $line]} {
            if {$in_corner} {
                ks::add_corner corners $current $path
            }
            set in_corner [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$in_corner} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "limits $path line $number: cannot read '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {![string is double -strict $value]} {
            error "limits $path line $number: $key is neither a string nor a number"
        }
        dict set current $key $value
    }
    if {$in_corner} {
        ks::add_corner corners $current $path
    }
    if {[dict size $corners] == 0} {
        error "limits $path: no \[\[corner\]\] table"
    }
    return $corners
}

proc ks::add_corner {corners_name corner path} {
    upvar 1 $corners_name corners
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "limits $path: a corner has no $key"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "limits $path: corner [dict get $corner name] has unknown process [dict get $corner process]"
    }
    dict set corners [dict get $corner name] $corner
}

# The options line of the [spice] table, which signoff's own simulations use too
proc ks::read_spice_options {path} {
    if {![file isfile $path]} {
        error "configuration $path: no such file"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set inside 0
    set options {}
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[spice]}}]
            continue
        }
        if {$inside && [regexp {^options\s*=\s*(.*)$} $line -> value]} {
            if {![regexp {^"([^"]*)"$} $value -> options]} {
                error "configuration $path: spice options '$value' is not a quoted string"
            }
        }
    }
    return $options
}

# Bounds of the [[spec]] rows of the limits file: name -> {min x} or {max x}
proc ks::read_spec_limits {path} {
    if {![file isfile $path]} {
        error "limits $path: no such file"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set rows [dict create]
    set current {}
    set inside 0
    lappend lines {[end]}
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {[string match {\[*} $line]} {
            if {$inside} {
                if {![dict exists $current name]} {
                    error "limits $path: a spec row has no name"
                }
                set bounds [dict filter $current key min max]
                if {[dict size $bounds] == 0} {
                    error "limits $path: spec row [dict get $current name] has no min or max"
                }
                dict set rows [dict get $current name] $bounds
            }
            set inside [expr {$line eq {[[spec]]}}]
            set current {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "limits $path: cannot read '$line'"
        }
        if {$key eq "name"} {
            if {![regexp {^"([^"]+)"$} $value -> value]} {
                error "limits $path: spec name $value is not a quoted string"
            }
            dict set current name $value
        } elseif {$key in {min max}} {
            if {![string is double -strict $value]} {
                error "limits $path: $key $value is not a number"
            }
            dict set current $key $value
        }
    }
    return $rows
}
