# Wiring: rail straps, gate poly, poly contacts and the table's own routes

namespace eval ks {
    variable layers {li1 locali met1 metal1 met2 metal2 poly poly mcon viali via1 via1}
    # the kit's generator leaves li1 0.08 past each end of a contact column
    variable li_overhang 0.08
}

# Source and drain columns on a supply net are strapped straight to their rail
proc ks::strap_rails {template placed} {
    variable li_overhang
    set height [dict get $template height]
    set half [expr {[dict get $template rail_li_width] / 2.0}]
    set half_contact 0.085
    foreach group [dict keys $placed] {
        set type [dict get $placed $group type]
        foreach column [dict get $placed $group columns] {
            lassign $column x y1 y2 net
            if {$type eq "n" && $net eq "VGND"} {
                ks::paint_rect locali [expr {$x - $half_contact}] $half \
                    [expr {$x + $half_contact}] [expr {$y1 + $li_overhang}]
            } elseif {$type eq "p" && $net eq "VPWR"} {
                ks::paint_rect locali [expr {$x - $half_contact}] [expr {$y2 - $li_overhang}] \
                    [expr {$x + $half_contact}] [expr {$height - $half}]
            }
        }
    }
}

# An n gate and a p gate in one column on one net are joined by poly across the gap
proc ks::join_gates {placed} {
    set joins {}
    set n_gates {}
    set p_gates {}
    foreach group [dict keys $placed] {
        foreach gate [dict get $placed $group gates] {
            if {[dict get $placed $group type] eq "n"} {
                lappend n_gates $gate
            } else {
                lappend p_gates $gate
            }
        }
    }
    foreach n_gate $n_gates {
        lassign $n_gate nx ny1 ny2 nnet nl
        foreach p_gate $p_gates {
            lassign $p_gate px py1 py2 pnet pl
            if {abs($nx - $px) < 1e-6 && $nnet eq $pnet && abs($nl - $pl) < 1e-6} {
                ks::paint_rect poly [expr {$nx - $nl / 2.0}] $ny2 [expr {$nx + $nl / 2.0}] $py1
                lappend joins [list $nx $ny2 $py1 $nnet $nl]
            }
        }
    }
    return $joins
}

# A poly contact at x y, fed by a horizontal poly bar from the nearest gate of its net.
# A wide contact has its 0.08 poly and li1 overlaps left and right, a tall one above and
# below, which lets contacts of neighbouring gates stand 0.48 apart in one row. A contact
# past the end of every gate of its net is reached by running the nearest gate on.
proc ks::gate_contact {placed joins net x y {shape wide}} {
    switch -- $shape {
        wide { lassign {0.165 0.135 0.165 0.085} poly_x poly_y li_x li_y }
        tall { lassign {0.135 0.165 0.085 0.165} poly_x poly_y li_x li_y }
        default { error "gate contact for $net: shape $shape is neither wide nor tall" }
    }
    set spans $joins
    foreach group [dict keys $placed] {
        foreach gate [dict get $placed $group gates] {
            lassign $gate gx gy1 gy2 gnet gl
            lappend spans [list $gx [expr {$gy1 - 0.13}] [expr {$gy2 + 0.13}] $gnet $gl]
        }
    }
    set best {}
    set reach {}
    foreach span $spans {
        lassign $span gx gy1 gy2 gnet gl
        if {$gnet ne $net} continue
        set below [expr {max(0.0, $gy1 - ($y - $poly_y))}]
        set above [expr {max(0.0, ($y + $poly_y) - $gy2)}]
        set extension [expr {$below + $above}]
        set candidate [list $gx $gl $extension $gy1 $gy2]
        if {$best eq "" || $extension < [lindex $best 2] - 1e-6                 || (abs($extension - [lindex $best 2]) < 1e-6 && abs($gx - $x) < abs([lindex $best 0] - $x))} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        error "gate contact for $net at $x $y: no gate of that net"
    }
    lassign $best gx gl extension gy1 gy2
    if {$shape eq "wide" && $extension > 1e-6} {
        error "gate contact for $net at $x $y: no gate of that net spans y $y"
    }
    if {$extension > 1e-6} {
        ks::paint_rect poly [expr {$gx - $gl / 2.0}] [expr {min($gy1, $y - $poly_y)}] \
            [expr {$gx + $gl / 2.0}] [expr {max($gy2, $y + $poly_y)}]
    }
    set left [expr {min($gx - $gl / 2.0, $x - $poly_x)}]
    set right [expr {max($gx + $gl / 2.0, $x + $poly_x)}]
    ks::paint_rect poly $left [expr {$y - $poly_y}] $right [expr {$y + $poly_y}]
    ks::paint_rect locali [expr {$x - $li_x}] [expr {$y - $li_y}] [expr {$x + $li_x}] [expr {$y + $li_y}]
    ks::paint_rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# The table's own routes: per net, a list of {layer x1 y1 x2 y2} in um
proc ks::draw_wires {wires} {
    variable layers
    dict for {net shapes} $wires {
        foreach shape $shapes {
            if {[llength $shape] != 5} {
                error "wire on $net: '$shape' is not {layer x1 y1 x2 y2}"
            }
            lassign $shape layer x1 y1 x2 y2
            if {![dict exists $layers $layer]} {
                error "wire on $net: unknown layer $layer"
            }
            ks::paint_rect [dict get $layers $layer] $x1 $y1 $x2 $y2
        }
    }
}
