# Draw one device of a table through ks::draw_device, skipping the table reader
# magic -dnull -noconsole -rcfile <sky130A.magicrc> tests/draw_device.tcl, with KS_TABLE and KS_DEVICE set
set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval ks {}
if {[catch {
    foreach part {table template devices} {
        source [file join $root gen $part.tcl]
    }
    set table [ks::load_dict $::env(KS_TABLE) "cell table"]
    set entry [dict get $table devices $::env(KS_DEVICE)]
    if {![dict exists $entry nf]} {
        dict set entry nf 1
    }
    drc off
    units internal
    snap internal
    cellname create probe
    load probe
    ks::draw_device $::env(KS_DEVICE) $entry 1.0 1.0
} message]} {
    puts stderr "error: $message"
    exit 1
}
puts "drawn"
quit -noprompt
