# Picking and pruning: the critical arc, dominance, part combinations and the penalty

namespace eval ks {}

# The critical arc of a domino cell is its worst evaluate arc; the precharge arc has
# a bound of its own and is never picked here. arcs: list of {name kind delay}.
# An arc that never switches ("none") is the worst, but only once every delay is checked.
proc ks::critical_arc {arcs} {
    set worst {}
    set stuck {}
    foreach arc $arcs {
        lassign $arc name kind delay
        if {$kind eq "precharge"} continue
        if {$kind ne "evaluate"} {
            error "arc $name has unknown kind $kind"
        }
        if {$delay eq "none"} {
            if {$stuck eq ""} {
                set stuck [list $name none]
            }
            continue
        }
        ks::figure $delay "delay of arc $name"
        if {$worst eq "" || $delay > [lindex $worst 1]} {
            set worst [list $name $delay]
        }
    }
    if {$stuck ne ""} {
        return $stuck
    }
    if {$worst eq ""} {
        error "no evaluate arc to pick the critical arc from"
    }
    return $worst
}

# a dominates b when it is no worse in delay and leakage and better in one
proc ks::dominates {a b} {
    foreach pair [list $a $b] {
        if {[llength $pair] != 2} {
            error "{$pair} is not a pair of delay and leakage"
        }
        foreach value $pair what {delay leakage} {
            ks::figure $value "$what of {$pair}"
        }
    }
    lassign $a delay_a leak_a
    lassign $b delay_b leak_b
    return [expr {$delay_a <= $delay_b && $leak_a <= $leak_b && ($delay_a < $delay_b || $leak_a < $leak_b)}]
}

# Delay and leakage of an item, both numbers
proc ks::item_figures {item} {
    set name [expr {[dict exists $item code] ? "variant [dict get $item code]" : "an item"}]
    set pair {}
    foreach key {delay leakage} {
        if {![dict exists $item $key]} {
            error "$name has no $key"
        }
        lappend pair [ks::figure [dict get $item $key] "$key of $name"]
    }
    return $pair
}

# Items are dicts with delay and leakage; the ones no other item dominates stay, in order
proc ks::prune {items} {
    set pairs [lmap item $items {ks::item_figures $item}]
    set kept {}
    foreach item $items pair $pairs {
        set dominated 0
        foreach other $pairs {
            if {[ks::dominates $other $pair]} {
                set dominated 1
                break
            }
        }
        if {!$dominated} {
            lappend kept $item
        }
    }
    return $kept
}

# A variant that breaks a margin is rejected before pruning, so that it can never
# drop a legal variant that it dominates on delay and leakage
proc ks::part_survivors {items} {
    set passing {}
    foreach item $items {
        if {[llength [dict get $item failures]] == 0} {
            lappend passing $item
        }
    }
    return [ks::prune $passing]
}

# Every pair of a dynamic-stage and an inverter variant, with delays and leakages added
proc ks::combine {dynamic inverter} {
    set combinations {}
    foreach first $dynamic {
        lassign [ks::item_figures $first] delay_first leak_first
        foreach second $inverter {
            lassign [ks::item_figures $second] delay_second leak_second
            lappend combinations [dict create \
                code "[dict get $first code]/[dict get $second code]" \
                dynamic [dict get $first assignment] inverter [dict get $second assignment] \
                delay [expr {$delay_first + $delay_second}] leakage [expr {$leak_first + $leak_second}]]
        }
    }
    return $combinations
}

proc ks::within_penalty {delay reference percent} {
    ks::figure $reference "reference delay"
    ks::figure $percent "penalty"
    if {$delay eq "none"} {
        return 0
    }
    ks::figure $delay "delay"
    return [expr {$delay <= $reference * (1.0 + $percent / 100.0) + 1e-9}]
}
