# Cell-table and template readers (plain Tcl, no Magic needed)

namespace eval ks {
    variable devices {
        sky130_fd_pr__nfet_01v8     {type n l 0.15}
        sky130_fd_pr__nfet_01v8_lvt {type n l 0.15}
        sky130_fd_pr__pfet_01v8     {type p l 0.15}
        sky130_fd_pr__pfet_01v8_hvt {type p l 0.15}
        sky130_fd_pr__pfet_01v8_lvt {type p l 0.35}
    }
    variable kinds {domino static tap tie fill}
    variable roles {precharge footer pulldown keeper out_p out_n free}
    variable template_keys {
        site site_width height track_pitch rail_width rail_li_width mcon_size
        ndiff_top pdiff_bottom nwell nwell_side nsdm psdm tap_psdm tap_nsdm
        pin_x0 pin_dx pin_y0 pin_dy pin_y_min pin_y_max pin_size
        edge_diff edge_poly edge_li1 w_min sd_length vth_gap_lvt vth_gap_hvt vth_gap_lvt_hvt tap_distance
    }
    # Edge keep-out of each wire layer. The template sets none for the contacts and
    # metals, so those only have to stay inside the outline.
    variable edge_keys {li1 edge_li1 poly edge_poly mcon {} met1 {} via1 {} met2 {}}
    # Poly and li1 half sizes of a gate contact, as ks::gate_contact draws them
    variable contact_halves {
        wide {poly {0.165 0.135} li1 {0.165 0.085}}
        tall {poly {0.135 0.165} li1 {0.085 0.165}}
    }
}

# Whole text of a file, or an error naming what it was meant to be
proc ks::read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Write lines of text, making the folder first
proc ks::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# SHA-256 over the named files (paths relative to root), each hashed with its path,
# so a page can name its inputs without naming a commit
proc ks::input_digest {root paths} {
    package require sha256
    if {[llength $paths] == 0} {
        error "no input files to take a digest of"
    }
    set lines {}
    foreach path [lsort -unique $paths] {
        set full [file join $root $path]
        if {![file isfile $full]} {
            error "input $path: no such file"
        }
        set handle [open $full rb]
        set data [read $handle]
        close $handle
        lappend lines "$path [sha2::sha256 -hex $data]"
    }
    return [sha2::sha256 -hex [join $lines \n]]
}

# Names in a sentence: "a", "a and b", "a, b and c"
proc ks::word_list {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# How a generated page names its run: the make target and a digest of the inputs
# that make lists for it in KS_INPUTS
proc ks::run_note {root target} {
    if {![info exists ::env(KS_INPUTS)] || [string trim $::env(KS_INPUTS)] eq ""} {
        error "KS_INPUTS is not set, so the page cannot name its inputs (build it with make)"
    }
    set digest [ks::input_digest $root $::env(KS_INPUTS)]
    return "`make $target` on inputs with SHA-256 digest `[string range $digest 0 15]`"
}

# Evaluate a table file in a safe interpreter so that a garbled file can only
# fail, never run commands or touch the filesystem.
proc ks::load_dict {path what} {
    set text [ks::read_text $path $what]
    set sandbox [interp create -safe]
    set failed [catch {$sandbox eval $text} value]
    interp delete $sandbox
    if {$failed} {
        error "$what $path: cannot be read: $value"
    }
    if {[catch {dict size $value}] || [dict size $value] == 0} {
        error "$what $path: does not evaluate to a dict"
    }
    return $value
}

proc ks::is_number {value} {
    return [string is double -strict $value]
}

proc ks::read_template {path} {
    variable template_keys
    set template [ks::load_dict $path template]
    foreach key $template_keys {
        if {![dict exists $template $key]} {
            error "template $path: missing key $key"
        }
        if {$key eq "site"} continue
        foreach value [dict get $template $key] {
            if {![ks::is_number $value]} {
                error "template $path: $key is not numeric: [dict get $template $key]"
            }
        }
    }
    return $template
}

proc ks::read_table {path template} {
    variable devices
    variable kinds
    variable roles
    set table [ks::load_dict $path "cell table"]
    foreach key {name kind ports sites} {
        if {![dict exists $table $key]} {
            error "cell table $path: missing key $key"
        }
    }
    set name [dict get $table name]
    if {[file rootname [file tail $path]] ne $name} {
        error "cell table $path: name $name does not match the file"
    }
    if {[dict get $table kind] ni $kinds} {
        error "cell table $path: kind [dict get $table kind] is not one of $kinds"
    }
    set sites [dict get $table sites]
    if {![string is integer -strict $sites] || $sites < 1} {
        error "cell table $path: sites must be a whole number of sites, got $sites"
    }
    if {![dict exists $table devices]} {
        dict set table devices {}
    }
    if {[catch {dict size [dict get $table devices]}]} {
        error "cell table $path: devices is not a dict"
    }
    set w_min [dict get $template w_min]
    dict for {device entry} [dict get $table devices] {
        if {[catch {dict size $entry}]} {
            error "cell table $path: device $device is not a dict"
        }
        foreach key {role d g s b w l device group} {
            if {![dict exists $entry $key]} {
                error "cell table $path: device $device has no $key"
            }
        }
        if {![dict exists $entry nf]} {
            dict set entry nf 1
        }
        set model [dict get $entry device]
        if {![dict exists $devices $model]} {
            error "cell table $path: device $device uses unknown model $model"
        }
        if {[dict get $entry role] ni $roles} {
            error "cell table $path: device $device has unknown role [dict get $entry role]"
        }
        foreach key {w l} {
            if {![ks::is_number [dict get $entry $key]]} {
                error "cell table $path: device $device $key is not a number"
            }
        }
        set w [dict get $entry w]
        if {$w < $w_min - 1e-9} {
            error "cell table $path: device $device W $w um is below $w_min um"
        }
        if {abs($w * 200 - round($w * 200)) > 1e-6} {
            error "cell table $path: device $device W $w um is off the 5 nm grid"
        }
        set l [dict get $entry l]
        set rule_l [dict get $devices $model l]
        if {$l < 0.15 - 1e-9 || ($rule_l == 0.15 && abs($l - 0.15) > 1e-9)} {
            error "cell table $path: device $device L $l um breaks the device rule for $model"
        }
        set nf [dict get $entry nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            error "cell table $path: device $device nf must be a whole number of fingers"
        }
        dict set entry type [dict get $devices $model type]
        dict set table devices $device $entry
    }
    foreach key {groups gates wires pins} {
        if {![dict exists $table $key]} {
            dict set table $key {}
        }
        if {[catch {dict size [dict get $table $key]}]} {
            error "cell table $path: $key is not a dict"
        }
    }
    dict for {device entry} [dict get $table devices] {
        set group [dict get $entry group]
        if {![dict exists $table groups $group]} {
            error "cell table $path: device $device is in group $group, which the table does not place"
        }
    }
    dict for {group entry} [dict get $table groups] {
        if {![dict exists $entry order]} {
            error "cell table $path: group $group has no order"
        }
        if {[dict exists $entry x] == [dict exists $entry after]} {
            error "cell table $path: group $group needs exactly one of x and after"
        }
        if {[dict exists $entry after] && ![dict exists $table groups [dict get $entry after]]} {
            error "cell table $path: group $group comes after unknown group [dict get $entry after]"
        }
        if {[dict exists $entry gap] && (![dict exists $entry after] || ![ks::is_number [dict get $entry gap]] \
                || [dict get $entry gap] < [dict get $template sd_length] - 1e-9)} {
            error "cell table $path: group $group has a gap that is not a number of at least [dict get $template sd_length] um after another group"
        }
        set types {}
        foreach device [dict get $entry order] {
            if {![dict exists $table devices $device]} {
                error "cell table $path: group $group orders unknown device $device"
            }
            if {[dict get $table devices $device group] ne $group} {
                error "cell table $path: device $device is ordered in group $group but belongs to another"
            }
            lappend types [dict get $table devices $device type]
            lappend models [dict get $table devices $device device]
        }
        if {[llength [lsort -unique $models]] > 1} {
            error "cell table $path: group $group mixes models, and one diffusion group has one Vth"
        }
        unset models
    }
    if {[dict get $table kind] eq "domino"} {
        ks::check_parts $path $table {dynamic inverter}
    } elseif {[dict exists $table parts]} {
        ks::check_parts $path $table {}
    }
    if {[dict exists $table domino_input]} {
        set pin [dict get $table domino_input]
        if {$pin ni [dict get $table ports] || [dict exists $table function $pin] || $pin in {VGND VPWR}} {
            error "cell table $path: domino_input $pin is not an input"
        }
        if {![dict exists $table parts]} {
            error "cell table $path: a cell with a domino_input needs parts"
        }
    }
    if {[dict exists $table fall_only]} {
        foreach device [dict get $table fall_only] {
            if {![dict exists $table devices $device]} {
                error "cell table $path: fall_only names $device, which is no device"
            }
        }
    }
    ks::check_edges $path $template $table
    dict for {pin position} [dict get $table pins] {
        if {$pin ni [dict get $table ports]} {
            error "cell table $path: pin $pin is not a port"
        }
        ks::check_pin $template $pin $position [expr {$sites * [dict get $template site_width]}]
        ks::check_pin_access $pin $position [dict get $table wires]
    }
    return $table
}

# Wires, gate contacts and pins as {item layer x1 y1 x2 y2}, each at the extent the
# generator draws. The poly bar that feeds a contact runs back to its gate, which lies
# inside the device, so we take only the contact's poly and li1 pads.
proc ks::table_shapes {path template table} {
    variable edge_keys
    variable contact_halves
    set shapes {}

    # wires
    dict for {net wires} [dict get $table wires] {
        if {[catch {llength $wires}]} {
            error "cell table $path: wires of $net are not a list"
        }
        foreach wire $wires {
            if {[catch {llength $wire} count] || $count != 5} {
                error "cell table $path: wire on $net: '$wire' is not {layer x1 y1 x2 y2}"
            }
            lassign $wire layer x1 y1 x2 y2
            if {![dict exists $edge_keys $layer]} {
                error "cell table $path: wire on $net: unknown layer $layer"
            }
            foreach value [list $x1 $y1 $x2 $y2] {
                if {![ks::is_number $value]} {
                    error "cell table $path: wire on $net: '$wire' has $value for a coordinate"
                }
            }
            lappend shapes [list "$layer of wire {$wire} on $net" $layer \
                [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
        }
    }

    # gate contacts
    foreach {net position} [dict get $table gates] {
        if {[catch {llength $position} count] || $count < 2 || $count > 3} {
            error "cell table $path: gate contact for $net: '$position' is not {x y} or {x y shape}"
        }
        lassign $position x y shape
        foreach value [list $x $y] {
            if {![ks::is_number $value]} {
                error "cell table $path: gate contact for $net: '$position' has $value for a coordinate"
            }
        }
        if {$shape eq ""} {
            set shape wide
        }

        # Refuse an unknown shape in the generator's own words, without the path, so a
        # build stops with one message whichever of the two meets the shape first
        if {![dict exists $contact_halves $shape]} {
            error "gate contact for $net: shape $shape is neither wide nor tall"
        }
        dict for {layer halves} [dict get $contact_halves $shape] {
            lassign $halves half_x half_y
            lappend shapes [list "$layer of the gate contact for $net at {$position}" $layer \
                [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
        }
    }

    # pins
    set half [expr {[dict get $template pin_size] / 2.0}]
    dict for {pin position} [dict get $table pins] {
        if {[catch {llength $position} count] || $count != 2 || ![ks::is_number [lindex $position 0]] \
                || ![ks::is_number [lindex $position 1]]} {
            error "cell table $path: pin $pin: position '$position' is not an x y pair"
        }
        lassign $position x y
        lappend shapes [list "li1 of pin $pin at {$position}" li1 \
            [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    }
    return $shapes
}

# Every shape of the table stays inside the cell outline and out of its layer's edge
# keep-out on all four sides
proc ks::check_edges {path template table} {
    variable edge_keys
    set name [dict get $table name]
    set width [expr {[dict get $table sites] * [dict get $template site_width]}]
    set height [dict get $template height]
    foreach shape [ks::table_shapes $path $template $table] {
        lassign $shape item layer x1 y1 x2 y2
        set key [dict get $edge_keys $layer]
        set keep [expr {$key eq "" ? 0.0 : [dict get $template $key]}]
        foreach {edge axis reach line sign} [list left x $x1 0.0 -1 right x $x2 $width 1 \
                bottom y $y1 0.0 -1 top y $y2 $height 1] {
            set past [expr {$sign * ($reach - $line)}]
            set where [format "%s edge of %s at %.3f um" $edge $name $line]
            if {$past > 1e-6} {
                error [format "cell table %s: %s reaches %s %.3f, past the %s" $path $item $axis $reach $where]
            }
            if {-$past < $keep - 1e-6} {
                error [format "cell table %s: %s reaches %s %.3f, inside the %.3f um %s keep-out of the %s" \
                    $path $item $axis $reach $keep $layer $where]
            }
        }
    }
}

# A router lands on a pin with an mcon and its met1 pad on the pin's own track, so no
# met1 of another net may come within the met1 spacing of that pad
proc ks::check_pin_access {pin position wires} {
    lassign $position x y
    set pad [list [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]]
    dict for {net shapes} $wires {
        if {$net eq $pin} continue
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            if {$layer ne "met1"} continue
            set dx [expr {max(0.0, max($x1 - [lindex $pad 2], [lindex $pad 0] - $x2))}]
            set dy [expr {max(0.0, max($y1 - [lindex $pad 3], [lindex $pad 1] - $y2))}]
            if {sqrt($dx * $dx + $dy * $dy) < 0.14 - 1e-6} {
                error "pin $pin: met1 of $net at {$x1 $y1 $x2 $y2} leaves no room for a met1 pad on the pin"
            }
        }
    }
}

# Parts of a cell, a domino cell's being its dynamic stage and output inverter, each
# holding whole groups and every device once
proc ks::check_parts {path table names} {
    if {[catch {dict size [dict get $table parts]}]} {
        error "cell table $path: parts is not a dict"
    }
    if {[llength $names] == 0} {
        set names [dict keys [dict get $table parts]]
    }
    if {[dict get $table kind] eq "domino"} {
        foreach name $names {
            if {![dict exists $table parts $name]} {
                error "cell table $path: a domino cell needs parts dynamic and inverter"
            }
        }
    }
    if {[llength $names] < 2} {
        error "cell table $path: parts must split the cell in two or more"
    }
    set listed {}
    set part_of [dict create]
    foreach name $names {
        foreach device [dict get $table parts $name] {
            lappend listed $device
            dict set part_of $device $name
        }
    }
    if {[lsort $listed] ne [lsort [dict keys [dict get $table devices]]] \
            || [llength [lsort -unique $listed]] != [llength $listed]} {
        error "cell table $path: parts must list every device exactly once"
    }
    foreach device $listed {
        set group [dict get $table devices $device group]
        foreach other $listed {
            if {[dict get $table devices $other group] eq $group \
                    && [dict get $part_of $device] ne [dict get $part_of $other]} {
                error "cell table $path: group $group spans two parts"
            }
        }
    }
}

# A pin centre must sit on the routing grid, inside the pin rows
proc ks::check_pin {template pin position width} {
    if {[llength $position] != 2 || ![ks::is_number [lindex $position 0]] \
            || ![ks::is_number [lindex $position 1]]} {
        error "pin $pin: position '$position' is not an x y pair"
    }
    lassign $position x y
    set column [expr {($x - [dict get $template pin_x0]) / [dict get $template pin_dx]}]
    set row [expr {($y - [dict get $template pin_y0]) / [dict get $template pin_dy]}]
    if {abs($column - round($column)) > 1e-6 || $column < -1e-6} {
        error "pin $pin: x $x um is off the pin grid"
    }
    if {abs($row - round($row)) > 1e-6} {
        error "pin $pin: y $y um is off the pin grid"
    }
    if {$y < [dict get $template pin_y_min] - 1e-6 || $y > [dict get $template pin_y_max] + 1e-6} {
        error "pin $pin: y $y um is outside the pin rows"
    }
    set half [expr {[dict get $template pin_size] / 2.0}]
    if {$x + $half > $width - [dict get $template edge_li1] + 1e-6} {
        error "pin $pin: x $x um is too close to the right edge of a $width um cell"
    }
}
