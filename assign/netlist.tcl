# Variant netlists from a cell table: one Vth choice per diffusion group, and the
# source and drain geometry that the generator draws for that choice

namespace eval ks {}

# The table with each group's devices moved to the model that the assignment names
proc ks::apply_assignment {table assignment} {
    dict for {group model} $assignment {
        if {![dict exists $table groups $group]} {
            error "assignment names unknown group $group"
        }
        foreach device [dict get $table groups $group order] {
            set old [dict get $table devices $device device]
            if {[string range $old 0 17] ne [string range $model 0 17]} {
                error "group $group: $model does not fit $old"
            }
            dict set table devices $device device $model
        }
    }
    return $table
}

# Subcircuit text. supplies maps a device to the net its VPWR terminals take, so
# that each part can have a supply of its own.
proc ks::variant_subckt {template table name ports {supplies {}}} {
    set geometry [ks::diffusion_geometry $template $table]
    set lines [list ".subckt $name [join $ports]"]
    dict for {device info} [dict get $table devices] {
        set nodes {}
        foreach terminal {d g s b} {
            set net [dict get $info $terminal]
            if {$net eq "VPWR" && [dict exists $supplies $device]} {
                set net [dict get $supplies $device]
            }
            lappend nodes $net
        }
        set shape [dict get $geometry $device]
        lappend lines [format "X%s %s %s w=%s l=%s ad=%.4f as=%.4f pd=%.4f ps=%.4f" \
            $device [join $nodes] [dict get $info device] [dict get $info w] [dict get $info l] \
            [dict get $shape ad] [dict get $shape as] [dict get $shape pd] [dict get $shape ps]]
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Every assignment of a part's groups: each n group lvt or standard, each p group
# standard or hvt, in a fixed order (first group most significant, fast choice first)
proc ks::part_groups {table devices} {
    set groups {}
    foreach device $devices {
        set group [dict get $table devices $device group]
        if {$group ni $groups} {
            lappend groups $group
        }
    }
    return [lsort $groups]
}

proc ks::vth_choices {table group} {
    set device [lindex [dict get $table groups $group order] 0]
    if {[dict get $table devices $device type] eq "n"} {
        return {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8}
    }
    return {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
}

proc ks::enumerate {table groups} {
    set variants [list {}]
    foreach group $groups {
        set next {}
        foreach variant $variants {
            foreach model [ks::vth_choices $table $group] {
                lappend next [concat $variant [list $group $model]]
            }
        }
        set variants $next
    }
    return $variants
}

# Short name of an assignment, one letter per group in order: L lvt, S standard, H hvt
proc ks::variant_code {assignment} {
    set code ""
    foreach {group model} $assignment {
        append code [string map {lvt L standard S hvt H} [ks::vth_class $model]]
    }
    return $code
}

# A table in the layout of the hand-written ones
proc ks::write_table {path table first_line} {
    set blocks {devices groups parts}
    set lines [list $first_line "dict create \\"]
    set keys [dict keys $table]
    foreach key $keys {
        set value [dict get $table $key]
        if {$key in {gates wires pins} && [dict size $value] == 0} continue
        if {$key in $blocks} {
            lappend lines "    $key \{"
            dict for {name entry} $value {
                if {$key eq "devices"} {
                    set entry [dict remove $entry type]
                }
                lappend lines "        [format %-6s $name] \{$entry\}"
            }
            lappend lines "    \} \\"
        } else {
            lappend lines "    $key [list $value] \\"
        }
    }
    set last [lindex $lines end]
    lset lines end [string range $last 0 end-2]
    ks::write_text $path [join $lines \n]
}
