# Figures of every variant from the assigner's ngspice logs

namespace eval ks {}

# A measured value, or "none" where ngspice found no crossing
proc ks::measured {text what} {
    if {$text eq ""} {
        return none
    }
    if {![string is double -strict $text]} {
        error "ngspice output: $what is '$text', not a number"
    }
    return [expr {double($text)}]
}

# A figure that must be a finite number; an empty one is missing
proc ks::figure {value what} {
    if {$value eq ""} {
        error "$what is missing"
    }
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$what is '$value', not a number"
    }
    return $value
}

# Records as a dict: kind -> list of word lists; a short record is padded with empty
# fields (no crossing), a long one is garbled. fields gives each kind's field count.
proc ks::read_assign_log {path {fields {arc 4 precharge 2 leak 5 hold 3 evaluate 5 share 2}}} {
    set records [dict create]
    foreach words [ks::read_records $path] {
        set kind [lindex $words 0]
        if {![dict exists $fields $kind]} {
            error "ngspice output $path: unknown record 'KS [join $words]'"
        }
        set words [lrange $words 1 end]
        while {[llength $words] < [dict get $fields $kind]} {
            lappend words ""
        }
        if {[llength $words] != [dict get $fields $kind]} {
            error "ngspice output $path: garbled record 'KS $kind [join $words]'"
        }
        dict lappend records $kind $words
    }
    return $records
}

# Mean leakage power (pW) of each part of one variant, per clock phase and overall, and
# the state with CLK and every data input high (X discharged)
proc ks::leakage_means {records variant vdd} {
    set sums [dict create 0 {0.0 0.0 0} 1 {0.0 0.0 0}]
    set result [dict create]
    foreach record [dict get $records leak] {
        lassign $record phase state index dynamic inverter
        if {$index != $variant} continue
        set dynamic [ks::measured $dynamic "dynamic-part leakage in state $state"]
        set inverter [ks::measured $inverter "inverter leakage in state $state"]
        if {$dynamic eq "none" || $inverter eq "none"} {
            error "ngspice output: no leakage for variant $variant in state $state"
        }
        if {$phase == 1 && [regexp {^h+$} $state]} {
            dict set result discharged [list [expr {$dynamic * $vdd * 1e12}] [expr {$inverter * $vdd * 1e12}]]
        }
        lassign [dict get $sums $phase] sum_dynamic sum_inverter count
        dict set sums $phase [list [expr {$sum_dynamic + $dynamic * $vdd * 1e12}] \
            [expr {$sum_inverter + $inverter * $vdd * 1e12}] [incr count]]
    }
    set total_dynamic 0.0
    set total_inverter 0.0
    set total_count 0
    dict for {phase sum} $sums {
        lassign $sum sum_dynamic sum_inverter count
        if {$count == 0} {
            error "ngspice output: no leakage states for variant $variant in clock phase $phase"
        }
        dict set result phase$phase [list [expr {$sum_dynamic / $count}] [expr {$sum_inverter / $count}]]
        set total_dynamic [expr {$total_dynamic + $sum_dynamic}]
        set total_inverter [expr {$total_inverter + $sum_inverter}]
        incr total_count $count
    }
    dict set result mean [list [expr {$total_dynamic / $total_count}] [expr {$total_inverter / $total_count}]]
    return $result
}

# Per variant: evaluate arcs {name {dynamic inverter}} in ps, "none" where no crossing
proc ks::arc_delays {records variant} {
    set arcs [dict create]
    foreach record [dict get $records arc] {
        lassign $record name index dynamic inverter
        if {$index != $variant} continue
        set dynamic [ks::measured $dynamic "arc $name dynamic delay"]
        set inverter [ks::measured $inverter "arc $name inverter delay"]
        dict set arcs $name [list [ks::ps $dynamic] [ks::ps $inverter]]
    }
    if {[dict size $arcs] == 0} {
        error "ngspice output: no arc for variant $variant"
    }
    return $arcs
}

proc ks::ps {value} {
    return [expr {$value eq "none" ? "none" : $value * 1e12}]
}

# Records of one kind that belong to one variant, its index at the given position
proc ks::variant_records {records kind variant position} {
    if {![dict exists $records $kind]} {
        error "ngspice output: no $kind records"
    }
    set found {}
    foreach record [dict get $records $kind] {
        if {[lindex $record $position] == $variant} {
            lappend found $record
        }
    }
    if {[llength $found] == 0} {
        error "ngspice output: no $kind record for variant $variant"
    }
    return $found
}

# Greatest of a list where "none" (no crossing) is worse than any number. Every
# value is checked before a "none" is returned, so that a garbled one never hides.
proc ks::worst_or_none {values} {
    if {[llength $values] == 0} {
        error "no value to pick the worst from"
    }
    set worst {}
    set crossing 1
    foreach value $values {
        if {$value eq "none"} {
            set crossing 0
            continue
        }
        ks::figure $value "value"
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return [expr {$crossing ? $worst : "none"}]
}

# CLK falling to Y falling, in ps
proc ks::precharge_time {records variant} {
    set record [lindex [ks::variant_records $records precharge $variant 0] 0]
    return [ks::ps [ks::measured [lindex $record 1] "precharge time of variant $variant"]]
}

# Lowest dynamic node over every held-high state, in % of VDD
proc ks::hold_lowest {records variant vdd} {
    set lowest {}
    foreach record [ks::variant_records $records hold $variant 1] {
        set value [ks::measured [lindex $record 2] "held node of variant $variant"]
        if {$value eq "none"} {
            error "ngspice output: no held-node minimum for variant $variant"
        }
        set percent [expr {$value / $vdd * 100.0}]
        if {$lowest eq "" || $percent < $lowest} {
            set lowest $percent
        }
    }
    return $lowest
}

# Slowest fall of the dynamic node to 10% over every path, late input and temperature, in ps
proc ks::evaluate_slowest {records variant} {
    set values {}
    foreach record [ks::variant_records $records evaluate $variant 3] {
        lappend values [ks::ps [ks::measured [lindex $record 4] "evaluate time of variant $variant"]]
    }
    return [ks::worst_or_none $values]
}

# Droop of the dynamic node in the charge-sharing sequence, in % of VDD
proc ks::share_droop {records variant vdd} {
    set record [lindex [ks::variant_records $records share $variant 0] 0]
    set value [ks::measured [lindex $record 1] "shared node of variant $variant"]
    if {$value eq "none"} {
        error "ngspice output: no shared-node minimum for variant $variant"
    }
    return [expr {($vdd - $value) / $vdd * 100.0}]
}
