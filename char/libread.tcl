# Reader for the Liberty files that char/liberty.tcl writes

namespace eval ks {}

# Groups become {kind name attributes children}; attributes keep their raw text
proc ks::parse_liberty {path} {
    set text [ks::read_text $path Liberty]
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text

    set stack [list [list root {} {} {}]]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^(\w+)\s*\(([^)]*)\)\s*\{$} $line -> kind name]} {
            lappend stack [list $kind [string trim $name {" }] {} {}]
        } elseif {$line eq "\}"} {
            if {[llength $stack] < 2} {
                error "Liberty $path line $number: unbalanced brace"
            }
            set group [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set parent [lindex $stack end]
            lset parent 3 [concat [lindex $parent 3] [list $group]]
            lset stack end $parent
        } elseif {[regexp {^(\w+)\s*:\s*(.*?)\s*;$} $line -> key value]} {
            set group [lindex $stack end]
            lset group 2 [concat [lindex $group 2] [list $key [string trim $value {"}]]]
            lset stack end $group
        } elseif {[regexp {^(\w+)\s*\((.*)\)\s*;$} $line -> key value]} {
            set group [lindex $stack end]
            lset group 2 [concat [lindex $group 2] [list $key $value]]
            lset stack end $group
        } else {
            error "Liberty $path line $number: cannot read '$line'"
        }
    }
    if {[llength $stack] != 1} {
        error "Liberty $path: a group is not closed"
    }
    set top [lindex $stack 0 3]
    if {[llength $top] != 1 || [lindex $top 0 0] ne "library"} {
        error "Liberty $path: no single library group"
    }
    return [lindex $top 0]
}

proc ks::children {group kind} {
    return [lsearch -all -inline -index 0 -exact [lindex $group 3] $kind]
}

proc ks::attribute {group key} {
    set attributes [lindex $group 2]
    if {![dict exists $attributes $key]} {
        error "Liberty: [lindex $group 0] [lindex $group 1] has no $key"
    }
    return [dict get $attributes $key]
}

proc ks::lib_cell_group {library cell} {
    foreach group [ks::children $library cell] {
        if {[lindex $group 1] eq $cell} {
            return $group
        }
    }
    error "Liberty: no cell $cell"
}

# A table as {index_1 index_2 values}, numbers only
proc ks::lib_values {group} {
    set result {}
    foreach key {index_1 index_2 values} {
        set text [string map {\" " " , " "} [ks::attribute $group $key]]
        foreach value $text {
            if {![string is double -strict $value]} {
                error "Liberty: [lindex $group 0] has a value '$value' that is not a number"
            }
        }
        lappend result $text
    }
    lassign $result index_1 index_2 values
    if {[llength $values] != [llength $index_1] * [llength $index_2]} {
        error "Liberty: [lindex $group 0] has [llength $values] values for a [llength $index_1] by [llength $index_2] table"
    }
    return $result
}

# Position of a value in an index, compared as a number
proc ks::index_position {index value} {
    set position 0
    foreach entry $index {
        if {abs($entry - $value) <= 1e-9 * max(1.0, abs($value))} {
            return $position
        }
        incr position
    }
    return -1
}

# Value of a table at exact index points
proc ks::lib_lookup {group slew load} {
    lassign [ks::lib_values $group] index_1 index_2 values
    set row [ks::index_position $index_1 $slew]
    set column [ks::index_position $index_2 $load]
    if {$row < 0 || $column < 0} {
        error "Liberty: [lindex $group 0] has no point at slew $slew, load $load"
    }
    return [lindex $values [expr {$row * [llength $index_2] + $column}]]
}
