# Diffusion geometry of a cell table: group positions and source and drain extents

namespace eval ks {}

proc ks::vth_class {model} {
    switch -- $model {
        sky130_fd_pr__nfet_01v8_lvt - sky130_fd_pr__pfet_01v8_lvt { return lvt }
        sky130_fd_pr__pfet_01v8_hvt { return hvt }
        sky130_fd_pr__nfet_01v8 - sky130_fd_pr__pfet_01v8 { return standard }
    }
    error "no Vth class for model $model"
}

# Diffusion between the gate edges of two devices that share a column: the plain
# contact column, or the Vth implant spacing where their Vth differs
proc ks::junction_length {template model_a model_b} {
    set a [ks::vth_class $model_a]
    set b [ks::vth_class $model_b]
    set length [dict get $template sd_length]
    if {$a eq $b} {
        return $length
    }
    if {[lsort [list $a $b]] eq {hvt lvt}} {
        return [expr {max($length, [dict get $template vth_gap_lvt_hvt])}]
    }
    if {"lvt" in [list $a $b]} {
        return [expr {max($length, [dict get $template vth_gap_lvt])}]
    }
    return [expr {max($length, [dict get $template vth_gap_hvt])}]
}

# Gate centre to contact-column centre for a device of length l. The template's
# sd_length is the kit generator's gate-to-contact gap, contact and gap again.
proc ks::half_pitch_of {template l} {
    return [expr {$l / 2.0 + [dict get $template sd_length] / 2.0}]
}

# Left contact column of every group; a group placed after another abuts it and
# shares its last column, moved right by any extra Vth spacing, or further where
# the group asks for a longer gap (to line its gates up with the other row)
proc ks::group_positions {template table} {
    set groups [dict get $table groups]
    set positions [dict create]
    set pending [dict keys $groups]
    while {[llength $pending] > 0} {
        set progress 0
        foreach group $pending {
            set entry [dict get $groups $group]
            if {[dict exists $entry x]} {
                dict set positions $group [dict get $entry x]
            } else {
                set previous [dict get $entry after]
                if {![dict exists $positions $previous]} continue
                set last [lindex [dict get $groups $previous order] end]
                set first [lindex [dict get $entry order] 0]
                set devices [dict get $table devices]
                set length [ks::junction_length $template [dict get $devices $last device] \
                    [dict get $devices $first device]]
                if {[dict exists $entry gap]} {
                    set length [expr {max($length, [dict get $entry gap])}]
                }
                set extra [expr {$length - [dict get $template sd_length]}]
                dict set positions $group [expr {[ks::group_right $template $table $previous [dict get $positions $previous]] + $extra}]
            }
            set pending [lsearch -all -inline -not -exact $pending $group]
            set progress 1
        }
        if {!$progress} {
            error "groups $pending are placed after each other in a loop"
        }
    }
    return $positions
}

proc ks::group_right {template table group x} {
    foreach device [dict get $table groups $group order] {
        set info [dict get $table devices $device]
        set nf [expr {[dict exists $info nf] ? [dict get $info nf] : 1}]
        set x [expr {$x + 2 * $nf * [ks::half_pitch_of $template [dict get $info l]]}]
    }
    return $x
}

# Fingers of a group left to right as {device left-net right-net}, starting from the
# net on its left column (the group's own left, the shared net, or inferred)
proc ks::group_sequence {table group left} {
    set devices [dict get $table devices]
    set order [dict get $table groups $group order]
    if {$left eq ""} {
        set first [dict get $devices [lindex $order 0]]
        if {[llength $order] > 1} {
            set next [dict get $devices [lindex $order 1]]
            set shared [list [dict get $next d] [dict get $next s]]
            set left [expr {[dict get $first d] in $shared ? [dict get $first s] : [dict get $first d]}]
        } else {
            set left [dict get $first s]
        }
    }
    set sequence {}
    set net $left
    foreach device $order {
        set info [dict get $devices $device]
        set d [dict get $info d]
        set s [dict get $info s]
        if {$net eq $s} {
            set other $d
        } elseif {$net eq $d} {
            set other $s
        } else {
            error "group $group: device $device has neither terminal on shared net $net"
        }
        set nf [expr {[dict exists $info nf] ? [dict get $info nf] : 1}]
        for {set finger 0} {$finger < $nf} {incr finger} {
            set next [expr {$finger % 2 == 0 ? $other : $net}]
            lappend sequence [list $device [expr {$finger % 2 == 0 ? $net : $other}] $next]
        }
        set net [expr {$nf % 2 == 1 ? $other : $net}]
    }
    return $sequence
}

# Groups in chains: a group with no "after" starts a chain, and each follower joins it
proc ks::group_chains {table} {
    set groups [dict get $table groups]
    set followers [dict create]
    dict for {group entry} $groups {
        if {[dict exists $entry after]} {
            dict set followers [dict get $entry after] $group
        }
    }
    set chains {}
    dict for {group entry} $groups {
        if {[dict exists $entry after]} continue
        set chain [list $group]
        while {[dict exists $followers [lindex $chain end]]} {
            lappend chain [dict get $followers [lindex $chain end]]
        }
        lappend chains $chain
    }
    return $chains
}

# Source and drain area and perimeter of every device (um2, um). The perimeter runs
# all round a column, gate edges included, and a shared column is split evenly
# between its two devices, as Magic's extraction does. Where the two devices differ in
# width, the wider one's diffusion still runs a whole plain column from its gate, so
# the shared column holds that much more area and a longer outline.
proc ks::diffusion_geometry {template table} {
    set devices [dict get $table devices]
    set groups [dict get $table groups]
    set plain [dict get $template sd_length]
    set geometry [dict create]
    dict for {device info} $devices {
        dict set geometry $device [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
    }

    foreach chain [ks::group_chains $table] {
        set fingers {}
        set gaps {}
        set left [expr {[dict exists $groups [lindex $chain 0] left] ? [dict get $groups [lindex $chain 0] left] : ""}]
        foreach member $chain {
            set sequence [ks::group_sequence $table $member $left]
            set gap [expr {[dict exists $groups $member gap] ? [dict get $groups $member gap] : 0}]
            foreach finger $sequence {
                lappend gaps $gap
                set gap 0
            }
            lappend fingers {*}$sequence
            set left [lindex $sequence end 2]
        }
        set count [llength $fingers]
        for {set index 0} {$index <= $count} {incr index} {
            set before [expr {$index > 0 ? [lindex $fingers [expr {$index - 1}]] : ""}]
            set after [expr {$index < $count ? [lindex $fingers $index] : ""}]
            if {$before ne "" && $after ne ""} {
                set length [ks::junction_length $template \
                    [dict get $devices [lindex $before 0] device] [dict get $devices [lindex $after 0] device]]
                set length [expr {max($length, [lindex $gaps $index])}]
                set owners [list [list [lindex $before 0] [lindex $before 2]] [list [lindex $after 0] [lindex $after 1]]]
                set shared 1
            } elseif {$before ne ""} {
                set length $plain
                set owners [list [list [lindex $before 0] [lindex $before 2]]]
                set shared 0
            } else {
                set length $plain
                set owners [list [list [lindex $after 0] [lindex $after 1]]]
                set shared 0
            }
            set widths [lmap owner $owners {dict get $devices [lindex $owner 0] w}]
            set narrow [tcl::mathfunc::min {*}$widths]
            set wide [tcl::mathfunc::max {*}$widths]
            set column_area [expr {$narrow * $length + ($wide - $narrow) * min($length, $plain)}]
            set column_perimeter [expr {2 * $length + 2 * $wide}]
            foreach owner $owners {
                lassign $owner device net
                set terminal [expr {$net eq [dict get $devices $device s] ? "s" : "d"}]
                set area [expr {$column_area * ($shared ? 0.5 : 1.0)}]
                set perimeter [expr {$column_perimeter * ($shared ? 0.5 : 1.0)}]
                dict set geometry $device a$terminal [expr {[dict get $geometry $device a$terminal] + $area}]
                dict set geometry $device p$terminal [expr {[dict get $geometry $device p$terminal] + $perimeter}]
            }
        }
    }
    return $geometry
}
