# The block's tap check on a case DEF: openroad -no_init -exit tests/cases/block_taps.tcl
# with KS_ROOT, KS_TECH_LEF and KS_DEF set

set root $::env(KS_ROOT)
read_lef $::env(KS_TECH_LEF)
foreach name {keeperslice_site inv_1 tap_1} {
    read_lef [file join $root lef $name.lef]
}
read_def $::env(KS_DEF)

source [file join $root block tap_check.tcl]
block::check_taps [ord::get_db_block] tap_1
