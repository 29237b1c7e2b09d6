# Core, rows, tracks and pins

namespace eval block {
    variable site ks12t
    variable site_width 0.46
    variable row_height 4.08
    variable grid_y 0.34
    variable min_rows 8
    variable utilisation 0.5
    # tapcell puts the first tap of every other row 2 x 13.8 um in, so a row of 60
    # sites or fewer gets no tap there
    variable min_sites 61
    variable margin_x 4.60
    variable margin_y 4.08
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
    variable site
    variable site_width
    variable row_height
    variable grid_y
    variable min_rows
    variable min_sites
    variable utilisation
    variable margin_x
    variable margin_y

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

# tracks of sky130_fd_sc_hd's platform
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

place_pins -hor_layers met3 -ver_layers met2
