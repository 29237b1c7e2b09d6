# Core, rows, tracks and pins

namespace eval block {
    variable min_rows 8
    variable utilisation 0.5
    # tapcell puts the first tap of every other row 2 x 13.8 um in, so a row of 60
    # sites or fewer gets no tap there
    variable min_sites 61
    variable margin_sites 10
    variable margin_rows 1
}

proc block::cell_area {} {
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    set area 0
    foreach inst [[ord::get_db_block] getInsts] {
        set master [$inst getMaster]
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
    return $area
}

proc block::on_grid {value step} {
    set steps [expr {round($value / $step)}]
    return [expr {abs($value - $steps * $step) < 1e-6}]
}

proc block::floorplan {} {
    variable template
    variable min_rows
    variable min_sites
    variable utilisation
    variable margin_sites
    variable margin_rows

    set site [dict get $template site]
    set site_width [dict get $template site_width]
    set row_height [dict get $template height]
    set grid_y [dict get $template track_pitch]
    set margin_x [format %.3f [expr {$margin_sites * $site_width}]]
    set margin_y [format %.3f [expr {$margin_rows * $row_height}]]

    # Core from the cell area: square-ish, never under the rows that hd's strap pitch needs
    set core_area [expr {[block::cell_area] / $utilisation}]
    set rows [expr {max($min_rows, round(sqrt($core_area) / $row_height))}]
    set height [expr {$rows * $row_height}]
    set sites [expr {max($min_sites, int(ceil($core_area / $height / $site_width)))}]
    set width [expr {$sites * $site_width}]

    set core_x1 [format %.3f [expr {$margin_x + $width}]]
    set core_y1 [format %.3f [expr {$margin_y + $height}]]
    set die_x [format %.3f [expr {$core_x1 + $margin_x}]]
    set die_y [format %.3f [expr {$core_y1 + $margin_y}]]
    initialize_floorplan -site $site -die_area [list 0 0 $die_x $die_y] \
        -core_area [list $margin_x $margin_y $core_x1 $core_y1]

    # The core origin must sit on the li1 and met1 track grid, or pins fall off the tracks.
    # initialize_floorplan snaps a corner off the row grid (IFP-0028), which would also
    # cost a row, so a snapped core is refused too.
    set core [ord::get_core_area]
    lassign $core x0 y0
    if {![block::on_grid $x0 $site_width] || ![block::on_grid $y0 $grid_y]} {
        error "block flow: core origin ($x0, $y0) is off the $site_width x $grid_y grid"
    }
    if {abs($x0 - $margin_x) > 1e-6 || abs($y0 - $margin_y) > 1e-6} {
        error "block flow: core origin was snapped from ($margin_x, $margin_y) to ($x0, $y0)"
    }
    set placed_rows [llength [[ord::get_db_block] getRows]]
    if {$placed_rows < $min_rows} {
        error "block flow: $placed_rows rows of core, fewer than the $min_rows that the straps need"
    }
    puts "block flow: core $core, $placed_rows rows"
}

block::floorplan

# li1 to met2 on the template's pin grid, met3 to met5 as sky130_fd_sc_hd's platform makes
# them. met1 takes the pitch of the pin rows in x as well, as hd's platform does.
proc block::tracks {} {
    variable template
    set x0 [dict get $template pin_x0]
    set dx [dict get $template pin_dx]
    set y0 [dict get $template pin_y0]
    set dy [dict get $template pin_dy]
    make_tracks li1 -x_offset $x0 -x_pitch $dx -y_offset $y0 -y_pitch $dy
    make_tracks met1 -x_offset $y0 -x_pitch $dy -y_offset $y0 -y_pitch $dy
    make_tracks met2 -x_offset $x0 -x_pitch $dx -y_offset $x0 -y_pitch $dx
}

block::tracks
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

place_pins -hor_layers met3 -ver_layers met2
