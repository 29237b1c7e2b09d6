* tap_1: well and substrate taps, no devices
.subckt tap_1 VGND VPWR
.ends
