# Pins: li1 pads on the pin grid, port labels and port order

namespace eval ks {}

proc ks::port_label {name index layer x1 y1 x2 y2 class use} {
    box values [ks::i $x1] [ks::i $y1] [ks::i $x2] [ks::i $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port $name make $index
    port $name class $class
    port $name use $use
}

proc ks::draw_pins {template table width} {
    set height [dict get $template height]
    set half_rail [expr {[dict get $template rail_width] / 2.0}]
    set half [expr {[dict get $template pin_size] / 2.0}]
    set index 0
    foreach port [dict get $table ports] {
        incr index
        switch -- $port {
            VGND {
                ks::port_label VGND $index metal1 0 -$half_rail $width $half_rail inout ground
            }
            VPWR {
                ks::port_label VPWR $index metal1 0 [expr {$height - $half_rail}] \
                    $width [expr {$height + $half_rail}] inout power
            }
            default {
                if {![dict exists $table pins $port]} {
                    error "port $port has no pin position"
                }
                set position [dict get $table pins $port]
                ks::check_pin $template $port $position $width
                lassign $position x y
                set class [expr {[dict exists $table directions $port] ? [dict get $table directions $port] : "input"}]
                ks::paint_rect locali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
                ks::port_label $port $index locali [expr {$x - $half}] [expr {$y - $half}] \
                    [expr {$x + $half}] [expr {$y + $half}] $class signal
            }
        }
    }
}

# Body labels: the n-well carries VPWR and the substrate VGND, which the row's taps supply
proc ks::label_bodies {template width} {
    lassign [dict get $template nwell] bottom top
    box values [ks::i 0.1] [ks::i [expr {$bottom + 0.1}]] [ks::i 0.2] [ks::i [expr {$bottom + 0.2}]]
    label VPWR FreeSans 0.1um 0 0 0 c nwell
    box values [ks::i 0.1] [ks::i 0.6] [ks::i 0.2] [ks::i 0.7]
    paint pwell
    label VGND FreeSans 0.1um 0 0 0 c pwell
}
