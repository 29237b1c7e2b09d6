# Power grid: met1 rails on the cells' rails, met4 and met5 straps

add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
global_connect

set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met5
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins

# Straps of hd's width and pitch, centred in the core. pdngen needs offset + pitch / 2
# + width inside the core for a VGND strap beside each VPWR one (PDN-0185 otherwise),
# and with hd's own offset of half a pitch that is 28.7 um, more than our narrowest core.
proc block::straps {layer span width pitch} {
    set pitch [expr {min($pitch, $span)}]
    set offset [format %.2f [expr {($span - $pitch / 2.0 - $width) / 2.0}]]
    add_pdn_stripe -grid core -layer $layer -width $width -pitch $pitch -offset $offset
}

lassign [ord::get_core_area] x0 y0 x1 y1
block::straps met4 [expr {$x1 - $x0}] 1.60 27.14
block::straps met5 [expr {$y1 - $y0}] 1.60 27.20
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}

pdngen
