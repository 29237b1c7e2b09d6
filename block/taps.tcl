# Taps, then the check that no row was left without one

tapcell -distance 14 -tapcell_master $block::tap -tap_prefix TAP_

source [file join $block::root block tap_check.tcl]
block::check_taps [ord::get_db_block] $block::tap
