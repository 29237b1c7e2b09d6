# Build one cell from its table: magic -dnull -noconsole -rcfile <sky130A.magicrc> gen/build_cell.tcl
# Environment: KS_CELL (cell name), KS_ROOT (project root), KS_WORK (this run's folder),
# KS_TABLE (the table, default cells/KS_CELL.tcl)

namespace eval ks {}

proc ks::build {root cell work table_path} {
    set template [ks::read_template [file join $root template ks12t.tcl]]
    set table [ks::read_table $table_path $template]
    set width [expr {[dict get $table sites] * [dict get $template site_width]}]
    set kind [dict get $table kind]

    # raw cell with device subcells
    drc off
    units internal
    snap internal
    set raw ${cell}__raw
    cellname create $raw
    load $raw
    ks::draw_rails $template $width
    ks::draw_well $template $width
    set placed [dict create]
    set positions [ks::group_positions $template $table]
    foreach chain [ks::group_chains $table] {
        set first [dict get $table groups [lindex $chain 0]]
        set left [expr {[dict exists $first left] ? [dict get $first left] : ""}]
        foreach group $chain {
            set result [ks::place_group $template $table $group [dict get $positions $group] $left]
            dict set placed $group $result
            set left [dict get $result right]
        }
    }
    ks::strap_rails $template $placed
    set joins [ks::join_gates $placed]
    foreach {net position} [dict get $table gates] {
        ks::gate_contact $placed $joins $net {*}$position
    }
    if {$kind eq "tap"} {
        ks::draw_taps $template $table $width
    }
    ks::draw_wires [dict get $table wires]

    # flat cell, which is what every view is written from
    flatten $cell
    load $cell
    cellname delete $raw
    ks::trim_well $template $width
    ks::draw_pins $template $table $width
    if {$kind ne "tap"} {
        ks::label_bodies $template $width
    }
    ks::set_template_properties $template $width $kind
    select clear

    file mkdir $work
    gds write [file join $work $cell.gds]
    lef write [file join $work $cell.lef]
    save [file join $work $cell.mag]
}

# Well and substrate taps of a tap cell, each strapped to its rail
proc ks::draw_taps {template table width} {
    set taps [dict get $table taps]
    set height [dict get $template height]
    set half [expr {[dict get $template rail_li_width] / 2.0}]

    # A tap is only as wide as one licon, so the contact stops 0.12 short of each end
    # of the tap (licon.7). The li1 strap then runs 0.08 past the contact's far end,
    # the li.5 overlap of a contact that has none at its sides.
    foreach {kind rect} $taps {
        lassign $rect x1 y1 x2 y2
        switch -- $kind {
            ptap {
                ks::paint_rect psubdiff $x1 $y1 $x2 $y2
                ks::paint_rect psubdiffcont $x1 [expr {$y1 + 0.12}] $x2 [expr {$y2 - 0.12}]
                ks::paint_rect locali $x1 $half $x2 [expr {$y2 - 0.12 + 0.08}]
            }
            ntap {
                ks::paint_rect nsubdiff $x1 $y1 $x2 $y2
                ks::paint_rect nsubdiffcont $x1 [expr {$y1 + 0.12}] $x2 [expr {$y2 - 0.12}]
                ks::paint_rect locali $x1 [expr {$y1 + 0.12 - 0.08}] $x2 [expr {$height - $half}]
            }
            default {
                error "tap of unknown kind $kind"
            }
        }
    }
}

set here [file dirname [file normalize [info script]]]
if {[catch {
    foreach part {table diffusion template devices wiring pins} {
        source [file join $here $part.tcl]
    }
} message]} {
    puts stderr "build_cell: $message"
    exit 1
}
if {[info exists ::env(KS_CELL)]} {
    set root [expr {[info exists ::env(KS_ROOT)] ? $::env(KS_ROOT) : [file dirname $here]}]
    set work [expr {[info exists ::env(KS_WORK)] ? $::env(KS_WORK) : [file join $root build work $::env(KS_CELL)]}]
    set table [expr {[info exists ::env(KS_TABLE)] ? $::env(KS_TABLE) : [file join $root cells $::env(KS_CELL).tcl]}]
    if {[catch {ks::build $root $::env(KS_CELL) $work $table} message]} {
        puts stderr "build_cell: $::env(KS_CELL): $message"
        exit 1
    }
    quit -noprompt
}
