# Picking and pruning: the critical arc, dominance, part combinations and the penalty

namespace eval ks {}

# The critical arc of a domino cell is its worst evaluate arc; the precharge arc has
# a bound of its own and is never picked here. arcs: list of {name kind delay}.
proc ks::critical_arc {arcs} {
    set worst {}
    foreach arc $arcs {
        lassign $arc name kind delay
        if {$kind eq "precharge"} continue
        if {$kind ne "evaluate"} {
            error "arc $name has unknown kind $kind"
        }
        if {$delay eq "none"} {
            return [list $name none]
        }
        if {$worst eq "" || $delay > [lindex $worst 1]} {
            set worst [list $name $delay]
        }
    }
    if {$worst eq ""} {
        error "no evaluate arc to pick the critical arc from"
    }
    return $worst
}

# a dominates b when it is no worse in delay and leakage and better in one
proc ks::dominates {a b} {
    lassign $a delay_a leak_a
    lassign $b delay_b leak_b
    return [expr {$delay_a <= $delay_b && $leak_a <= $leak_b && ($delay_a < $delay_b || $leak_a < $leak_b)}]
}

# Items are dicts with delay and leakage; the ones no other item dominates stay, in order
proc ks::prune {items} {
    set kept {}
    foreach item $items {
        set pair [list [dict get $item delay] [dict get $item leakage]]
        set dominated 0
        foreach other $items {
            if {[ks::dominates [list [dict get $other delay] [dict get $other leakage]] $pair]} {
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
        foreach second $inverter {
            lappend combinations [dict create \
                code "[dict get $first code]/[dict get $second code]" \
                dynamic [dict get $first assignment] inverter [dict get $second assignment] \
                delay [expr {[dict get $first delay] + [dict get $second delay]}] \
                leakage [expr {[dict get $first leakage] + [dict get $second leakage]}]]
        }
    }
    return $combinations
}

proc ks::within_penalty {delay reference percent} {
    if {$delay eq "none"} {
        return 0
    }
    return [expr {$delay <= $reference * (1.0 + $percent / 100.0) + 1e-9}]
}
