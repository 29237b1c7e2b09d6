# Template layers: rails, well, implants, areaid and the cell boundary

namespace eval ks {}

# um to Magic internal units (5 nm)
proc ks::i {value} {
    set units [expr {$value * 200.0}]
    if {abs($units - round($units)) > 1e-6} {
        error "coordinate $value um is off the 5 nm grid"
    }
    return [expr {int(round($units))}]
}

proc ks::paint_rect {layer x1 y1 x2 y2} {
    box values [ks::i $x1] [ks::i $y1] [ks::i $x2] [ks::i $y2]
    paint $layer
}

proc ks::hint_rects {rects} {
    set values {}
    foreach rect $rects {
        foreach value $rect {
            lappend values [ks::i $value]
        }
    }
    return $values
}

proc ks::draw_rails {template width} {
    set height [dict get $template height]
    set half_rail [expr {[dict get $template rail_width] / 2.0}]
    set half_li [expr {[dict get $template rail_li_width] / 2.0}]
    set half_mcon [expr {[dict get $template mcon_size] / 2.0}]
    set sites [expr {int(round($width / [dict get $template site_width]))}]
    foreach y [list 0 $height] {
        ks::paint_rect metal1 0 [expr {$y - $half_rail}] $width [expr {$y + $half_rail}]
        ks::paint_rect locali 0 [expr {$y - $half_li}] $width [expr {$y + $half_li}]
        for {set column 0} {$column < $sites} {incr column} {
            set x [expr {[dict get $template pin_x0] + $column * [dict get $template pin_dx]}]
            ks::paint_rect viali [expr {$x - $half_mcon}] [expr {$y - $half_mcon}] \
                [expr {$x + $half_mcon}] [expr {$y + $half_mcon}]
        }
    }
}

proc ks::draw_well {template width} {
    lassign [dict get $template nwell] bottom top
    set side [dict get $template nwell_side]
    ks::paint_rect nwell -$side $bottom [expr {$width + $side}] $top
}

# The kit's pfet generator draws its own n-well, which must not cross the template's edges
proc ks::trim_well {template width} {
    lassign [dict get $template nwell] bottom top
    set side [dict get $template nwell_side]
    set left [expr {-$side}]
    set right [expr {$width + $side}]
    set margin 2.0
    ks::erase_rect nwell [expr {$left - $margin}] [expr {$bottom - $margin}] [expr {$right + $margin}] $bottom
    ks::erase_rect nwell [expr {$left - $margin}] $top [expr {$right + $margin}] [expr {$top + $margin}]
    ks::erase_rect nwell [expr {$left - $margin}] $bottom $left $top
    ks::erase_rect nwell $right $bottom [expr {$right + $margin}] $top
}

proc ks::erase_rect {layer x1 y1 x2 y2} {
    box values [ks::i $x1] [ks::i $y1] [ks::i $x2] [ks::i $y2]
    erase $layer
}

# Implants and areaid go out through Magic's mask hints, so every cell carries the
# template's implant edges whatever diffusion it holds.
proc ks::set_template_properties {template width kind} {
    set height [dict get $template height]
    if {$kind eq "tap"} {
        lassign [dict get $template tap_psdm] psdm_bottom psdm_top
        lassign [dict get $template tap_nsdm] nsdm_bottom nsdm_top
    } else {
        lassign [dict get $template nsdm] nsdm_bottom nsdm_top
        lassign [dict get $template psdm] psdm_bottom psdm_top
    }
    property FIXED_BBOX [ks::hint_rects [list [list 0 0 $width $height]]]
    property MASKHINTS_NSDM [ks::hint_rects [list [list 0 $nsdm_bottom $width $nsdm_top]]]
    property MASKHINTS_PSDM [ks::hint_rects [list [list 0 $psdm_bottom $width $psdm_top]]]
    property MASKHINTS_STDCELL [ks::hint_rects [list [list 0 0 $width $height]]]
    property LEFsite [dict get $template site]
    property LEFsymmetry "X Y"
    if {$kind eq "tap"} {
        property LEFclass "CORE WELLTAP"
    } else {
        property LEFclass CORE
    }
}
