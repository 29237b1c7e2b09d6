# Corners, spec limits and simulator options, read from the signoff configuration files

namespace eval ks {}

# Every table of one name in a TOML file ("[[corner]]" or "[spice]"), as a list of
# dicts of raw values with their line numbers. Only "key = value" lines are read.
proc ks::toml_tables {path header} {
    set lines [split [ks::read_text $path configuration] \n]
    set tables {}
    set current {}
    set inside 0
    set number 0
    foreach line [concat $lines {{[end]}}] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$line eq $header}]
            set current {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "configuration $path line $number: cannot read '$line'"
        }
        dict set current $key [list $value $number]
    }
    return $tables
}

# A quoted string or a number, else an error naming the line
proc ks::toml_scalar {path table key} {
    lassign [dict get $table $key] value number
    if {[regexp {^"([^"]*)"$} $value -> text]} {
        return $text
    }
    if {![string is double -strict $value]} {
        error "configuration $path line $number: $key is neither a string nor a number"
    }
    return $value
}

proc ks::read_corners {path} {
    set corners [dict create]
    foreach table [ks::toml_tables $path {[[corner]]}] {
        set corner [dict create]
        foreach key [dict keys $table] {
            dict set corner $key [ks::toml_scalar $path $table $key]
        }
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
    if {[dict size $corners] == 0} {
        error "limits $path: no \[\[corner\]\] table"
    }
    return $corners
}

# The options line of the [spice] table, which signoff's own simulations use too
proc ks::read_spice_options {path} {
    set options {}
    foreach table [ks::toml_tables $path {[spice]}] {
        if {[dict exists $table options]} {
            lassign [dict get $table options] value number
            if {![regexp {^"([^"]*)"$} $value -> options]} {
                error "configuration $path line $number: spice options $value is not a quoted string"
            }
        }
    }
    return $options
}

# Bounds of the [[spec]] rows of the limits file: name -> {min x} or {max x}
proc ks::read_spec_limits {path} {
    set rows [dict create]
    foreach table [ks::toml_tables $path {[[spec]]}] {
        if {![dict exists $table name]} {
            error "limits $path: a spec row has no name"
        }
        set name [ks::toml_scalar $path $table name]
        set bounds [dict create]
        foreach key {min max} {
            if {[dict exists $table $key]} {
                set value [ks::toml_scalar $path $table $key]
                if {![string is double -strict $value]} {
                    error "limits $path: spec row $name has a $key that is not a number"
                }
                dict set bounds $key $value
            }
        }
        if {[dict size $bounds] == 0} {
            error "limits $path: spec row $name has no min or max"
        }
        dict set rows $name $bounds
    }
    return $rows
}
