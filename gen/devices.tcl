# Devices: the kit's gencell generators, placed and abutted by diffusion group

namespace eval ks {}

# One device through magic::gencell, its origin (gate centre) at x y
proc ks::draw_device {name entry x y} {
    set model [dict get $entry device]
    set asked [dict create w [dict get $entry w] l [dict get $entry l] nf [dict get $entry nf]]
    box values 0 0 0 0
    magic::gencell sky130::$model $name w [dict get $asked w] l [dict get $asked l] \
        nf [dict get $asked nf] m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 \
        full_metal 0 diffcov 100 polycov 100
    set celldef [instance list celldef $name]
    if {$celldef eq ""} {
        error "device $name: gencell drew nothing for $model"
    }
    set drawn [cellname list property $celldef parameters]
    foreach key {w l nf} {
        set want [dict get $asked $key]
        set got [dict get $drawn $key]
        if {abs($want - $got) > 1e-6} {
            error "device $name: gencell drew $key $got for $model where the table asks $want"
        }
    }
    select cell $name
    delete
    select clear
    box values 0 0 0 0
    getcell $celldef child 0 0 parent [ks::i $x] [ks::i $y]
    select clear
    return $celldef
}

# Place a diffusion group with its left contact column at x. Devices are abutted so
# that neighbours share a contact column carrying one net. Returns the contact
# columns and gate columns drawn, and the net of the last column.
proc ks::place_group {template table group x left} {
    set devices [dict get $table devices]
    set entry [dict get $table groups $group]
    set sequence [ks::group_sequence $table $group $left]
    set type [dict get $devices [lindex $sequence 0 0] type]
    set columns {}
    set gates {}
    set drawn {}
    foreach finger $sequence {
        lassign $finger device net other
        set info [dict get $devices $device]
        if {[dict get $info type] ne $type} {
            error "group $group mixes n and p devices"
        }
        set w [dict get $info w]
        set l [dict get $info l]
        set nf [dict get $info nf]
        if {$type eq "n"} {
            set top [expr {[dict exists $entry y] ? [dict get $entry y] : [dict get $template ndiff_top]}]
            set y1 [expr {$top - $w}]
            set y2 $top
        } else {
            set bottom [expr {[dict exists $entry y] ? [dict get $entry y] : [dict get $template pdiff_bottom]}]
            set y1 $bottom
            set y2 [expr {$bottom + $w}]
        }
        set step [ks::half_pitch_of $template $l]
        if {$device ni $drawn} {
            ks::draw_device $device $info [expr {$x + $nf * $step}] [expr {($y1 + $y2) / 2.0}]
            lappend drawn $device
        }
        lappend columns [list $x $y1 $y2 $net]
        lappend gates [list [expr {$x + $step}] $y1 $y2 [dict get $info g] $l $device]
        set x [expr {$x + 2 * $step}]
    }
    lappend columns [list $x $y1 $y2 [lindex $sequence end 2]]
    return [dict create type $type columns $columns gates $gates right [lindex $sequence end 2]]
}
